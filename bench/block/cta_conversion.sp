cta block conversions with alternating column steps

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/xschem/cta.spice
.option num_threads=1
.temp 27
.param supply=1.8 slot=25n period=500n

* supplies and references
vdd vdd 0 {supply}
vpre vpre 0 0.75
vref_source ref_source 0 pulse(0.75 0.80 {11*slot-0.5n} 1n 1n {7*slot-1n} {period})
rref ref_source ref 1k

* sink unit that sets vbn
ibias 0 vbn 1u
xunit vbn vbn unit_source 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit_resistor 0 unit_source 0 sky130_fd_pr__res_high_po W=0.35 L=99.5 mult=1 m=1

* column source, -1 mv at slot 11 of every second conversion
vcolumn column 0 pulse(1.0 0.999 {period+11*slot-0.5n} 1n 1n {7*slot-1n} {2*period})
rcolumn column top 20k

* phases
vreset reset_source 0 pulse({supply} 0 {4*slot-0.5n} 1n 1n {16*slot-1n} {period})
rreset reset_source reset 1k
vclamp clamp_source 0 pulse({supply} 0 {7*slot-0.5n} 1n 1n {13*slot-1n} {period})
rclamp clamp_source clamp 1k
vprecharge precharge_source 0 pulse({supply} 0 {10*slot-0.5n} 1n 1n {10*slot-1n} {period})
rprecharge precharge_source precharge 1k
vpower_down power_down_source 0 0
rpower_down power_down_source power_down 1k

* sampler clamp model
xclamp_n in clamp vpre 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_p in clamp_b vpre vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_inv_p clamp_b clamp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_inv_n clamp_b clamp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* latch inputs, channel held on for the largest load
xlatch_p 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlatch_n 0 outr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

x1 top in ref out outr vpre vbn reset clamp precharge power_down vdd 0 cta

.control
set num_threads=1
save v(out) v(outr) v(in) v(x1.in_replica) v(x1.a) v(x1.b) v(x1.a_replica) v(x1.b_replica)
let conversions = 8
let period = 500n
tran 0.2n 4u 0 0.5n

echo "conversion  step_mv  a  b  a_replica  b_replica  outr_mv  out-outr_mv  gain"
let k = 0
let difference = vector(8)
while k < conversions
  let t_reset = k*period + 99n
  let t_strobe = k*period + 449n
  let step = -1*(k % 2)
  meas tran a_end find v(x1.a) at=$&t_reset
  meas tran b_end find v(x1.b) at=$&t_reset
  meas tran ar_end find v(x1.a_replica) at=$&t_reset
  meas tran br_end find v(x1.b_replica) at=$&t_reset
  meas tran out_end find v(out) at=$&t_strobe
  meas tran outr_end find v(outr) at=$&t_strobe
  let d = 1000*(out_end - outr_end)
  let difference[k] = d
  let gain = d/(-step - 0.5)
  let outr_mv = 1000*(outr_end - 0.75)
  let number = k + 1
  echo "$&number  $&step  $&a_end  $&b_end  $&ar_end  $&br_end  $&outr_mv  $&d  $&gain"
  let k = k + 1
end

* gain from each pair of neighbouring conversions
let k = 1
while k < conversions
  let pair_gain = (difference[k] - difference[k-1])/1
  let number = k + 1
  echo "pair gain at conversion $&number: $&pair_gain per mv"
  let k = k + 1
end
.endc

.end
