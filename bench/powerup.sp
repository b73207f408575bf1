* hatchreadout column waking after a power-up from 0 V
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/powerup_stimulus.spice

* every node starts at 0 V; the sequencer's bridges drive the phases at the corner's level from the
* start, so only gates see them while vdd ramps
.tran 0.5n {stop_time} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
let supply = v(vdd)
let out = v(xcolumn.out)
let outr = v(xcolumn.outr)
let bias = v(xcolumn.bias)
let bias_gate = v(xcolumn.xcta.bias_gate)
let vbn_gate = v(xcolumn.xcta.vbn_gate)
wrdata powerup.dat strobe transfer precharge reset valid dout col pd supply out outr bias bias_gate vbn_gate
.endc
.end
