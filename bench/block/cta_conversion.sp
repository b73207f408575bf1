cta block conversions with alternating column steps

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/cta.spice
.option num_threads=1
.temp 27
.param supply=1.8 slot=25n period=500n

* supplies and references
vdd vdd 0 {supply}
vpre vpre 0 0.75
vref_source ref_source 0 pulse(0.75 0.80 {11*slot-0.5n} 1n 1n {7*slot-1n} {period})
rref ref_source ref 1k

* the sink's 0.5 uA bias copy
ibias bias 0 0.5u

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

x1 top in ref out outr vpre bias reset clamp precharge power_down vdd 0 cta

.control
set num_threads=1
save v(out) v(outr) v(x1.a) v(x1.b) v(x1.a_replica) v(x1.b_replica)
let conversions = 8
tran 0.2n 4u 0 0.5n

* a and b at the end of reset, out - outr at the end of slot 17
let difference = vector(8)
let k = 0
echo "conversion  step_mv  a_v  b_v  a_replica_v  b_replica_v  out-outr_mv"
while k < conversions
  let t_reset = k*500n + 99n
  let t_strobe = k*500n + 449n
  let step = 0 - (k % 2)
  meas tran a_end find v(x1.a) at=$&t_reset
  meas tran b_end find v(x1.b) at=$&t_reset
  meas tran a_replica_end find v(x1.a_replica) at=$&t_reset
  meas tran b_replica_end find v(x1.b_replica) at=$&t_reset
  meas tran out_end find v(out) at=$&t_strobe
  meas tran outr_end find v(outr) at=$&t_strobe
  let difference[k] = 1000*(out_end - outr_end)
  let d = difference[k]
  let number = k + 1
  echo "$&number  $&step  $&a_end  $&b_end  $&a_replica_end  $&b_replica_end  $&d"
  let k = k + 1
end

* gain per mv of column step, each conversion against its neighbour
let gain = vector(8)
let gain[0] = abs(difference[1] - difference[0])
let k = 1
while k < conversions
  let gain[k] = abs(difference[k] - difference[k-1])
  let number = k + 1
  let g = gain[k]
  echo "conversion $&number: gain $&g mv per mv"
  let k = k + 1
end
let g = gain[0]
echo "conversion 1: gain $&g mv per mv"

let last = conversions - 1
let high = max(gain[0], max(gain[1], gain[last]))
let low = min(gain[0], min(gain[1], gain[last]))
let spread = 100*(high - low)/low
echo "gain spread over conversions 1, 2 and $&conversions = $&spread %, limit 10 %"

* 0 mv steps must give out below outr, -1 mv steps out above outr, by 5 mv
let margin = 1000
let k = 0
while k < conversions
  if k % 2 = 0
    let signed = -1*difference[k]
  else
    let signed = difference[k]
  end
  if signed < margin
    let margin = signed
  end
  let k = k + 1
end
echo "smallest out - outr with the right sign = $&margin mv, limit 5 mv"
.endc

.end
