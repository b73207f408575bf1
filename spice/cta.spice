* improved charge-transfer amplifier, main and replica, with split gates

.subckt cta top ref out outr vpre_p vpre_n vout bias reset clamp precharge power_down vdd vss

* main: coupling from top, 0.5 pF per gate keeps the column load at 1 pF; every gate
* node takes the top plate, away from the substrate, in main and replica alike
* capacitors in units of 0.25 pF for the common-centroid array
xcs_p in_p top sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=2
xcs_n in_n top sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=2
* reference, 10 fF on 0.5 pF: 21 mV on ref moves each gate as 0.45 mV on the column
xcref_p in_p ref sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xcref_n in_n ref sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* L = 1 um for gm/gds over 100 on out; W = 20 um keeps A 0.32 V under vdd at 6 uA, ss_cold
xmp out in_p a a sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmn out in_n b vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
* a fortieth of mp and mn, so their own mismatch moves little of the reset current
xmpd level_p vpre_p a a sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmnd level_n vpre_n b vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* ct_a/ct_b near n_n/n_p balances the two tails on out, 2.24 pF and 3.49 pF
* level shifters act in reset alone, so their own mismatch never reaches the transfer
xlevel_switch_p level_p reset vpre_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlevel_switch_nn level_n reset vpre_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlevel_switch_np level_n reset_b vpre_n vpre_n sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xct_a a vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=9 m=9
xct_b b vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=14 m=14
* 20 fF, because the drawn out node adds about 28 fF of wiring to its drains, switches and latch;
* the drawn cell gives a gain of 14 to 17.6
xco out vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* clamps: an nfet alone passes 0.2 V; at 1 V the pfet carries the clamp, in its own well on
* vpre_n against body effect at ss_cold, and 6 um wide so its charge cancels the nfets' on top
xclamp_p in_p clamp vpre_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_nn in_n clamp vpre_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_np in_n clamp_b vpre_n vpre_n sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
* out switch: its resistance times the net tail current at release sets out, and at ss_cold the
* nfet has only 0.84 V of gate drive, so it is four times minimum width
xpre_n out precharge vout vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpre_p out precharge_b vout vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* reset sources: 6 uA on the A side brings MP within about 10 % of its source current by the end
* of reset, so the start depends little on the charge returned; 4 uA on the B side
xsource_a source_a bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 ad=3.48 as=4.35 pd=27.16 ps=30.16 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
* l = 0.25 um for leakage in power-down
xswitch_a a reset_b source_a vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink_b sink_b vbn_local vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xswitch_b b reset sink_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* parking in power-down, at vout, nearer the working levels than either clamp level
xpark_a a power_down vout vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpark_b b power_down vout vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* replica, as main with its coupling and reference plates on vss
xcs_p_replica in_p_replica vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=2
xcs_n_replica in_n_replica vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=2
xcref_p_replica in_p_replica vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xcref_n_replica in_n_replica vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xmp_replica outr in_p_replica a_replica a_replica sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmn_replica outr in_n_replica b_replica vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmpd_replica level_p_replica vpre_p a_replica a_replica sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmnd_replica level_n_replica vpre_n b_replica vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlevel_switch_p_replica level_p_replica reset vpre_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlevel_switch_nn_replica level_n_replica reset vpre_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xlevel_switch_np_replica level_n_replica reset_b vpre_n vpre_n sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xct_a_replica a_replica vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=9 m=9
xct_b_replica b_replica vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=14 m=14
xco_replica outr vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xclamp_p_replica in_p_replica clamp vpre_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_nn_replica in_n_replica clamp vpre_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xclamp_np_replica in_n_replica clamp_b vpre_n vpre_n sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xpre_n_replica outr precharge vout vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpre_p_replica outr precharge_b vout vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsource_a_replica source_a_replica bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 ad=3.48 as=4.35 pd=27.16 ps=30.16 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
xswitch_a_replica a_replica reset_b source_a_replica vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink_b_replica sink_b_replica vbn_local vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xswitch_b_replica b_replica reset sink_b_replica vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpark_a_replica a_replica power_down vout vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpark_b_replica b_replica power_down vout vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* local bias from the sink's 0.5 uA copy
* the mirror gates are left to their diodes in power-down, because the drain switches already
* block the sources and a gate parked at a rail takes about 1 us to return at 0.5 uA
xbias_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias_copy vbn_local bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias_unit vbn_local vbn_local vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* the source and sink drains jump when their switches close and kick these gates through the
* overlap capacitance; these cancel most of it from the opposite edge of the switch signals
xcomp_bias bias reset sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1
xcomp_vbn vbn_local reset_b sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1

* local inverters, l = 0.25 um pfets for leakage in power-down
xinv_reset_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xinv_reset_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xinv_clamp_p clamp_b clamp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xinv_clamp_n clamp_b clamp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xinv_precharge_p precharge_b precharge vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xinv_precharge_n precharge_b precharge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.ends
