* hatchreadout column settling after each change of jot and after wake-up, sink and sampler only
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/build/bench/settling_stimulus.spice

* phases and sources
xsequencer clk rst_n pd power_down reset clamp precharge track init transfer strobe valid vdd 0 sequencer_model
xvpre vpre vdd level_source level=0.78
xibias ibias power_down vbias ibias_source

* column line and two alternating jots
xline col far column_line
xjot_a far gate_a select_b_a vjot 0 jot
xjot_b far gate_b select_b_b vjot 0 jot

* column path
xsink col ibias power_down bias vdd 0 sink
xsampler col top track vdd 0 sampler
cw_col col 0 10f
cw_bias bias 0 15f

* next stage: CS held on vpre throughout, so that no clamp of the cta takes part,
* and the pfet diode that takes the bias copy
xcs vpre top sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xbias_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* the residuals sought are tens of microvolts on a 1.5 V node
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.25n {stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata settling.dat clamp transfer strobe valid power_down col top
.endc
.end
