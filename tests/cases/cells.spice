* cells beside the column waveforms, as in a run folder: reset nodes of the cta, 2.1 pF on each A, 3 pF on each B
.subckt cta a a_replica b b_replica vss
X0 a vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 m=10
X1 a_replica vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 m=10
X2 b vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 m=15
X3 b_replica vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 m=15
Cw0 a vss 100e-15
Cw1 a_replica vss 100e-15
.ends
