* hatchreadout input-referred noise estimate from .noise and sampled kT/C
.include $ROOT/spice/column.spice
.include $ROOT/spice/jot.spice
.include $ROOT/spice/sources.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/testbench.spice
.include $ROOT/build/bench/noise_stimulus.spice

* column path alone for .noise: bias, sink with the cta's bias diode, line, one follower,
* track gate on and CS; the noise is taken at top, the node that CS samples
vnoise_gate noise_gate 0 dc {vdd} ac 1
xnoise_bias noise_ibias 0 vbias ibias_source
xnoise_sink noise_col noise_ibias 0 noise_bias vdd 0 sink
xnoise_bias_diode noise_bias noise_bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnoise_line noise_col noise_far column_line
xnoise_jot noise_far noise_gate 0 vjot 0 jot
xnoise_sampler noise_col noise_top vdd vdd 0 sampler
cnoise_cs noise_top vout_drive 1p

.tran 0.5n {stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(noise_top) vnoise_gate dec 20 1e3 1e10 1
setplot noise1
wrdata noise_spectra.dat all
run
let a = v(xcolumn.xcta.a)
let b = v(xcolumn.xcta.b)
let out = v(xcolumn.out)
let outr = v(xcolumn.outr)
let clamp_phase = v(clamp)
let top = v(xcolumn.top)
wrdata noise_transient.dat strobe transfer reset valid dout col top clamp_phase precharge a b out outr
.endc
.end
