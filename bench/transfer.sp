* hatchreadout transfer curve: out - outr against the column fall
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/transfer_stimulus.spice

.tran 0.5n {stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
let out = v(xcolumn.out)
let outr = v(xcolumn.outr)
wrdata transfer.dat strobe transfer precharge reset valid dout col out outr
.endc
.end
