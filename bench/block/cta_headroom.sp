cta block reset headroom at ss_cold

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include build/xschem/cta.spice
.option num_threads=1
.temp -20
.param supply=1.62 slot=25n period=500n

* supplies and references
vdd vdd 0 {supply}
vpre vpre 0 0.75
vref_source ref_source 0 pulse(0.75 0.80 {11*slot-0.5n} 1n 1n {7*slot-1n} {period})
rref ref_source ref 1k

* the sink's 0.5 uA bias copy
ibias bias 0 0.5u

* column source held still
vcolumn column 0 1.0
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

* latch inputs
xlatch_p 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xlatch_n 0 outr 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

x1 top in ref out outr vpre bias reset clamp precharge power_down vdd 0 cta

.control
set num_threads=1
save v(vdd) v(x1.a) v(x1.b) v(x1.a_replica) v(x1.b_replica)
+ v(x1.mirror_out) v(x1.mirror_out_replica) v(x1.sink_drain) v(x1.sink_drain_replica)
+ v(x1.sink_source) v(x1.sink_source_replica)
+ @m.x1.xmsource_switch.msky130_fd_pr__pfet_01v8[id] @m.x1.xmsource_switch_replica.msky130_fd_pr__pfet_01v8[id]
+ @m.x1.xmsink_switch.msky130_fd_pr__nfet_01v8[id] @m.x1.xmsink_switch_replica.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 1.5u 0 0.5n

* end of reset in the third conversion
let t_end = 2*500n + 99n
meas tran supply find v(vdd) at=$&t_end
meas tran a find v(x1.a) at=$&t_end
meas tran b find v(x1.b) at=$&t_end
meas tran source_out find v(x1.mirror_out) at=$&t_end
meas tran sink_drain find v(x1.sink_drain) at=$&t_end
meas tran sink_source find v(x1.sink_source) at=$&t_end
meas tran current_a find @m.x1.xmsource_switch.msky130_fd_pr__pfet_01v8[id] at=$&t_end
meas tran current_b find @m.x1.xmsink_switch.msky130_fd_pr__nfet_01v8[id] at=$&t_end
meas tran a_replica find v(x1.a_replica) at=$&t_end
meas tran b_replica find v(x1.b_replica) at=$&t_end
meas tran source_out_replica find v(x1.mirror_out_replica) at=$&t_end
meas tran sink_drain_replica find v(x1.sink_drain_replica) at=$&t_end
meas tran sink_source_replica find v(x1.sink_source_replica) at=$&t_end
meas tran current_a_replica find @m.x1.xmsource_switch_replica.msky130_fd_pr__pfet_01v8[id] at=$&t_end
meas tran current_b_replica find @m.x1.xmsink_switch_replica.msky130_fd_pr__nfet_01v8[id] at=$&t_end

* budgets: a at most vdd - 0.1 V, b at least 0.1 V, 0.1 V across each source
echo "reset current into a $&current_a A, out of b $&current_b A"
echo "reset current into a_replica $&current_a_replica A, out of b_replica $&current_b_replica A"
echo "a $&a V, b $&b V, a_replica $&a_replica V, b_replica $&b_replica V, vdd $&supply V"
let values = vector(8)
let values[0] = supply - a
let values[1] = b
let values[2] = supply - source_out
let values[3] = sink_drain - sink_source
let values[4] = supply - a_replica
let values[5] = b_replica
let values[6] = supply - source_out_replica
let values[7] = sink_drain_replica - sink_source_replica
let k = 0
foreach name vdd-a b source_vds_a sink_vds_b vdd-a_replica b_replica source_vds_a_replica sink_vds_b_replica
  let value = values[k]
  if value ge 0.1
    echo "$name = $&value V, budget 0.1 V met"
  else
    echo "$name = $&value V, budget 0.1 V not met"
  end
  let k = k + 1
end
.endc

.end
