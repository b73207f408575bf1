cta power-down current

* supplies and levels through their source impedances
vdd_source vdd_drive 0 {vdd}
rdd vdd_drive vdd 1
vpre_p_source vpre_p_drive 0 0.3
rpre_p vpre_p_drive vpre_p 100
vpre_n_source vpre_n_drive 0 1.0
rpre_n vpre_n_drive vpre_n 100
vout_source vout_drive 0 0.7
rout vout_drive vout 100
vref_source ref_drive 0 0.75
rref ref_drive ref 1k
vcolumn column 0 1.0
rcolumn column top 20k

* phases held in power-down, the sink's bias copy is off
vreset reset_drive 0 0
rreset reset_drive reset 1k
vclamp clamp_drive 0 {vdd}
rclamp clamp_drive clamp 1k
vprecharge precharge_drive 0 {vdd}
rprecharge precharge_drive precharge 1k
vpower_down power_down_drive 0 {vdd}
rpower_down power_down_drive power_down 1k
cbias bias 0 10f

* latch inputs
xlatch_p 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlatch_n 0 outr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

xcta top ref out outr vpre_p vpre_n vout bias reset clamp precharge power_down vdd 0 cta

.control
set num_threads=1
save i(vdd_source) i(vpre_p_source) i(vpre_n_source) i(vout_source) i(vref_source)
tran 10n 10u 0 20n

* averages over the second half, from the transient
meas tran current_vdd avg i(vdd_source) from=5u to=10u
meas tran current_vpre_p avg i(vpre_p_source) from=5u to=10u
meas tran current_vpre_n avg i(vpre_n_source) from=5u to=10u
meas tran current_vout avg i(vout_source) from=5u to=10u
meas tran current_ref avg i(vref_source) from=5u to=10u
let leakage = 1e9*(abs(current_vdd) + abs(current_vpre_p) + abs(current_vpre_n) + abs(current_vout) + abs(current_ref))
echo "leakage_na = $&leakage"
.endc
.end
