cta block power-down leakage at ff_hot

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include build/xschem/cta.spice
.option num_threads=1
.temp 85
.param supply=1.98

* supplies and references
vdd vdd 0 {supply}
vpre vpre 0 0.75
vref_source ref_source 0 0.75
rref ref_source ref 1k

* the sink's bias copy is off in power-down
vdd_bench vdd_bench 0 {supply}

* column source
vcolumn column 0 1.0
rcolumn column top 20k

* phases in power-down
vreset reset_source 0 0
rreset reset_source reset 1k
vclamp clamp_source 0 {supply}
rclamp clamp_source clamp 1k
vprecharge precharge_source 0 {supply}
rprecharge precharge_source precharge 1k
vpower_down power_down_source 0 {supply}
rpower_down power_down_source power_down 1k

* sampler clamp model on its own supply
xclamp_n in clamp vpre 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_p in clamp_b vpre vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_inv_p clamp_b clamp vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_inv_n clamp_b clamp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* latch inputs
xlatch_p 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlatch_n 0 outr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

x1 top in ref out outr vpre bias reset clamp precharge power_down vdd 0 cta

.control
set num_threads=1
save i(vdd) i(vpre) i(vref_source) v(x1.a) v(x1.b) v(x1.mirror_gate)
tran 10n 10u 0 20n

* averages over the second half, taken from the transient
meas tran current_vdd avg i(vdd) from=5u to=10u
meas tran current_vpre avg i(vpre) from=5u to=10u
meas tran current_ref avg i(vref_source) from=5u to=10u
meas tran a_end find v(x1.a) at=10u
meas tran b_end find v(x1.b) at=10u
let vdd_na = 1e9*abs(current_vdd)
let vpre_na = 1e9*abs(current_vpre)
let ref_na = 1e9*abs(current_ref)
let total_na = vdd_na + vpre_na + ref_na
echo "vdd $&vdd_na na, vpre $&vpre_na na, ref $&ref_na na"
echo "sum of magnitudes $&total_na na, budget 20 na"
echo "a $&a_end v, b $&b_end v"
.endc

.end
