* hatchreadout column held in power-down for 50 us
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/powerdown_stimulus.spice

.tran 5n 50u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
let i_vdd = i(vdd)
let i_vpre_p = i(vmeter_vpre_p)
let i_vpre_n = i(vmeter_vpre_n)
let i_vout = i(vmeter_vout)
let i_ref = i(vmeter_ref)
let i_vbias = i(vbias)
let i_jot = i(vjot)
wrdata powerdown.dat i_vdd i_vpre_p i_vpre_n i_vout i_ref i_vbias i_jot ibias
.endc
.end
