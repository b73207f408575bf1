* hatchreadout column, its 16-conversion pattern twice at 2 MS/s
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/column_stimulus.spice

.tran 0.5n {stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
let i_vdd = i(vdd)
let i_jot = i(vjot)
let i_vss = i(vmeter_vss)
let i_vpre_p = i(vmeter_vpre_p)
let i_vpre_n = i(vmeter_vpre_n)
let p_vdd = v(vdd) * i(vdd)
let p_vpre_p = v(vpre_p_drive) * i(vmeter_vpre_p)
let p_vpre_n = v(vpre_n_drive) * i(vmeter_vpre_n)
let p_vout = v(vout_drive) * i(vmeter_vout)
let p_ref = v(ref_drive) * i(vmeter_ref)
let p_vbias = v(vbias) * i(vbias)
let a = v(xcolumn.xcta.a)
let b = v(xcolumn.xcta.b)
let ar = v(xcolumn.xcta.a_replica)
let br = v(xcolumn.xcta.b_replica)
let out = v(xcolumn.out)
let outr = v(xcolumn.outr)
wrdata column.dat strobe transfer precharge reset valid dout col i_vdd i_jot i_vss i_vpre_p i_vpre_n p_vdd p_vpre_p p_vpre_n p_vout p_ref p_vbias a b ar br out outr
.endc
.end
