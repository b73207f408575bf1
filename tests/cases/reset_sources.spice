* reset source and sink of the cta, one written over a continuation line
.subckt cta a b bias_gate vbn_gate vdd vss
Xsource_a source_a bias_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=8 ad=13.92 as=17.4
+ pd=98.32 ps=122.9 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_b sink_b vbn_gate vss vss sky130_fd_pr__nfet_01v8
+ L=8 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 mult=1 m=1
Xswitch_b b reset sink_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
