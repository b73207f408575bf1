* hatchreadout column waking from power-down
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/wakeup_stimulus.spice

.tran 0.5n {stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
let out = v(xcolumn.out)
let outr = v(xcolumn.outr)
let bias = v(xcolumn.bias)
wrdata wakeup.dat strobe transfer precharge reset valid dout col pd out outr bias
.endc
.end
