* hatchreadout threshold by successive approximation within one transient
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/threshold_search.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/threshold_stimulus.spice

xsearch clk rst_n valid strobe dout code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 threshold_search_model
bcode code 0 v = 256 * u(v(code8) - {vdd} / 2) + 128 * u(v(code7) - {vdd} / 2) + 64 * u(v(code6) - {vdd} / 2) + 32 * u(v(code5) - {vdd} / 2)
+ + 16 * u(v(code4) - {vdd} / 2) + 8 * u(v(code3) - {vdd} / 2) + 4 * u(v(code2) - {vdd} / 2)
+ + 2 * u(v(code1) - {vdd} / 2) + u(v(code0) - {vdd} / 2)

.tran 0.5n {stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata threshold.dat strobe transfer precharge reset valid dout col code done
.endc
.end
