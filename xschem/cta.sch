v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=top}
C {devices/ipin.sym} -600 -660 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -600 -620 0 0 {name=p3 lab=out}
C {devices/opin.sym} -600 -580 0 0 {name=p4 lab=outr}
C {devices/ipin.sym} -600 -540 0 0 {name=p5 lab=vpre_p}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=vpre_n}
C {devices/ipin.sym} -600 -460 0 0 {name=p7 lab=vout}
C {devices/ipin.sym} -600 -420 0 0 {name=p8 lab=bias}
C {devices/ipin.sym} -600 -380 0 0 {name=p9 lab=reset}
C {devices/ipin.sym} -600 -340 0 0 {name=p10 lab=clamp}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=precharge}
C {devices/ipin.sym} -600 -260 0 0 {name=p12 lab=power_down}
C {devices/iopin.sym} -600 -220 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -600 -180 0 0 {name=p14 lab=vss}
T {main} 0 -850 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=cs_p model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l1 lab=in_p}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l2 lab=top}
T {two 0.25 pF units, 0.5 pF a gate keeps the column load at 1 pF} -60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=cs_n model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l3 lab=in_n}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l4 lab=top}
T {same as cs_p} 540 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -700 0 0 {name=cref_p model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -730 0 1 {name=l5 lab=in_p}
C {devices/lab_pin.sym} 1200 -670 0 1 {name=l6 lab=ref}
T {10 fF on 0.5 pF, so 21 mV on ref moves the gate as 0.45 mV on the column} 1140 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -700 0 0 {name=cref_n model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -730 0 1 {name=l7 lab=in_n}
C {devices/lab_pin.sym} 1800 -670 0 1 {name=l8 lab=ref}
T {same as cref_p} 1740 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -700 0 0 {name=ct_a model=cap_mim_m3_1 W=11 L=11 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -730 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 2400 -670 0 1 {name=l10 lab=vss}
T {9 units, 2.24 pF, its ratio to ct_b set from the measured tails} 2340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -700 0 0 {name=ct_b model=cap_mim_m3_1 W=11 L=11 MF=14 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -730 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 3000 -670 0 1 {name=l12 lab=vss}
T {14 units, 3.49 pF, see ct_a} 2940 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -700 0 0 {name=co model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -730 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 3600 -670 0 1 {name=l14 lab=vss}
T {20 fF, because the drawn out adds about 28 fF of wiring to its drains, switches and latch,
for a gain of 14.1 to 17.6 in the drawn cell} 3540 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=mp L=1 W=20 nf=2 mult=1
ad=2.9 as=5.8 pd=21.16 ps=42.32
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {l 1 for gm/gds over 100 on out, w 20 keeps a 0.32 V under vdd at 6 uA, ss_cold} -60 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=in_p}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l16 lab=a}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l18 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=mn L=1 W=20 nf=2 mult=1
ad=2.9 as=5.8 pd=21.16 ps=42.32
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as mp} 540 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l19 lab=in_n}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l20 lab=out}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=mpd L=2 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {level shifter, a fortieth of mp, so its own mismatch moves little of the reset current} 1140 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l23 lab=vpre_p}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l24 lab=a}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l25 lab=level_p}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l26 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=mnd L=2 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {level shifter, a fortieth of mn, as mpd} 1740 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l27 lab=vpre_n}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l28 lab=level_n}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=level_switch_p L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {closes in reset alone, so the shifter's mismatch never reaches the transfer} 2340 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l31 lab=reset}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l32 lab=level_p}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l33 lab=vpre_p}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=level_switch_nn L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as level_switch_p} 2940 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l35 lab=reset}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l36 lab=level_n}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l37 lab=vpre_n}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=level_switch_np L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet half for the 1 V level, in its own well on vpre_n} 3540 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l39 lab=reset_b}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l40 lab=vpre_n}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l41 lab=level_n}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l42 lab=vpre_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=clamp_p L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, an nfet alone passes 0.2 V} -60 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l43 lab=clamp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l44 lab=in_p}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l45 lab=vpre_p}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=clamp_nn L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet half of the 1 V clamp, same as clamp_p} 540 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l47 lab=clamp}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l48 lab=in_n}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l49 lab=vpre_n}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=clamp_np L=0.15 W=10 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {carries the clamp at 1 V, own well on vpre_n against body effect at ss_cold,
10 um: 4.7 kOhm at ss_cold, while its charge at release still balances the nfets' on top} 1140 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l51 lab=clamp_b}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l52 lab=vpre_n}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l53 lab=in_n}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l54 lab=vpre_n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=pre_n L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {out switch, its resistance times the net tail current at release sets out,
four times minimum width for its 0.84 V of gate drive at ss_cold} 1740 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l55 lab=precharge}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l56 lab=out}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l57 lab=vout}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=pre_p L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet half of the out switch, same as pre_n} 2340 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l59 lab=precharge_b}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l60 lab=vout}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=park_a L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {parks a at vout in power-down, nearer the working levels than either clamp level} 2940 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l63 lab=power_down}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l64 lab=a}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l65 lab=vout}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=park_b L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as park_a} 3540 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l67 lab=power_down}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l68 lab=b}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l69 lab=vout}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=source_a L=4 W=170 nf=16 mult=1
ad=24.65 as=27.73 pd=174.64 ps=196.47
nrd=0.001706 nrs=0.001706 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {the W/L of 10.6 bias_diode units; L = 4 um gives 680 um2, where the kit's threshold spread is 0.22 mV;
about 3.8 uA at the end of reset at tt, as much as the power row leaves} -60 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 200 0 0 {name=l71 lab=bias_gate}
C {devices/lab_pin.sym} 20 170 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l73 lab=source_a}
C {devices/lab_pin.sym} 20 200 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=switch_a L=0.25 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drain switch, l 0.25 for leakage in power-down} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=restore_a L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls source_a back to vdd when reset ends; the long source alone takes about 50 ns to refill
its own channel, which holds bias low past the precharge release and moves col through the sink's copy} 2940 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l237 lab=reset}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l239 lab=source_a}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l75 lab=reset_b}
C {devices/lab_pin.sym} 620 170 0 1 {name=l76 lab=source_a}
C {devices/lab_pin.sym} 620 230 0 1 {name=l77 lab=a}
C {devices/lab_pin.sym} 620 200 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=sink_b L=8 W=12 nf=12 mult=1
ad=1.74 as=2.03 pd=15.48 ps=18.06
nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twelve bias_unit units, l 8 in strong inversion for a low gm/I, about 4.3 uA out of b} 1140 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l79 lab=vbn_gate}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l80 lab=sink_b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=switch_b L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drain switch, the sink stays biased} 1740 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l83 lab=reset}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l84 lab=b}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l85 lab=sink_b}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l86 lab=vss}
T {replica, as main with its coupling and reference plates on vss} 0 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=cs_p_replica model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l87 lab=in_p_replica}
C {devices/lab_pin.sym} 0 630 0 1 {name=l88 lab=vss}
T {as cs_p} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=cs_n_replica model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l89 lab=in_n_replica}
C {devices/lab_pin.sym} 600 630 0 1 {name=l90 lab=vss}
T {as cs_n} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=cref_p_replica model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l91 lab=in_p_replica}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l92 lab=vss}
T {as cref_p} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=cref_n_replica model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l93 lab=in_n_replica}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l94 lab=vss}
T {as cref_n} 1740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=ct_a_replica model=cap_mim_m3_1 W=11 L=11 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l95 lab=a_replica}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l96 lab=vss}
T {as ct_a} 2340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=ct_b_replica model=cap_mim_m3_1 W=11 L=11 MF=14 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l97 lab=b_replica}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l98 lab=vss}
T {as ct_b} 2940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 600 0 0 {name=co_replica model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 570 0 1 {name=l99 lab=outr}
C {devices/lab_pin.sym} 3600 630 0 1 {name=l100 lab=vss}
T {as co} 3540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=mp_replica L=1 W=20 nf=2 mult=1
ad=2.9 as=5.8 pd=21.16 ps=42.32
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as mp} -60 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 900 0 0 {name=l101 lab=in_p_replica}
C {devices/lab_pin.sym} 20 870 0 1 {name=l102 lab=a_replica}
C {devices/lab_pin.sym} 20 930 0 1 {name=l103 lab=outr}
C {devices/lab_pin.sym} 20 900 0 1 {name=l104 lab=a_replica}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=mn_replica L=1 W=20 nf=2 mult=1
ad=2.9 as=5.8 pd=21.16 ps=42.32
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as mn} 540 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 900 0 0 {name=l105 lab=in_n_replica}
C {devices/lab_pin.sym} 620 870 0 1 {name=l106 lab=outr}
C {devices/lab_pin.sym} 620 930 0 1 {name=l107 lab=b_replica}
C {devices/lab_pin.sym} 620 900 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=mpd_replica L=2 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as mpd} 1140 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l109 lab=vpre_p}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l110 lab=a_replica}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l111 lab=level_p_replica}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l112 lab=a_replica}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=mnd_replica L=2 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as mnd} 1740 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l113 lab=vpre_n}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l114 lab=level_n_replica}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l115 lab=b_replica}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=level_switch_p_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as level_switch_p} 2340 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l117 lab=reset}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l118 lab=level_p_replica}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l119 lab=vpre_p}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=level_switch_nn_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as level_switch_nn} 2940 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l121 lab=reset}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l122 lab=level_n_replica}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l123 lab=vpre_n}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=level_switch_np_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as level_switch_np} 3540 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l125 lab=reset_b}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l126 lab=vpre_n}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l127 lab=level_n_replica}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l128 lab=vpre_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=clamp_p_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as clamp_p} -60 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=clamp}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l130 lab=in_p_replica}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l131 lab=vpre_p}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=clamp_nn_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as clamp_nn} 540 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l133 lab=clamp}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l134 lab=in_n_replica}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l135 lab=vpre_n}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=clamp_np_replica L=0.15 W=10 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as clamp_np} 1140 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l137 lab=clamp_b}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l138 lab=vpre_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l139 lab=in_n_replica}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l140 lab=vpre_n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=pre_n_replica L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as pre_n} 1740 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l141 lab=precharge}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l142 lab=outr}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l143 lab=vout}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=pre_p_replica L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as pre_p} 2340 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l145 lab=precharge_b}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l146 lab=vout}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l147 lab=outr}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=park_a_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as park_a} 2940 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l149 lab=power_down}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l150 lab=a_replica}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l151 lab=vout}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=park_b_replica L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as park_b} 3540 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l153 lab=power_down}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l154 lab=b_replica}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l155 lab=vout}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=source_a_replica L=4 W=170 nf=16 mult=1
ad=24.65 as=27.73 pd=174.64 ps=196.47
nrd=0.001706 nrs=0.001706 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as source_a} -60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=restore_a_replica L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as restore_a} 2940 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l241 lab=reset}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l243 lab=source_a_replica}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l244 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l157 lab=bias_gate}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l159 lab=source_a_replica}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=switch_a_replica L=0.25 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as switch_a} 540 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l161 lab=reset_b}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l162 lab=source_a_replica}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l163 lab=a_replica}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=sink_b_replica L=8 W=12 nf=12 mult=1
ad=1.74 as=2.03 pd=15.48 ps=18.06
nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as sink_b} 1140 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l165 lab=vbn_gate}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l166 lab=sink_b_replica}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=switch_b_replica L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as switch_b} 1740 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l169 lab=reset}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l170 lab=b_replica}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l171 lab=sink_b_replica}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l172 lab=vss}
T {local bias from the sink's 0.5 uA copy} 0 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=bias_diode L=1 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {takes the sink's 0.5 uA and floats in power-down, because a gate parked at a rail
takes about 1 us to return at 0.5 uA, and the drain switches already block the sources} -60 1945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l173 lab=bias}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l175 lab=bias}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=bias_copy L=1 W=1.6 nf=1 mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78
nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.2 uA into the vbn_local diode, the static current that the larger A sources leave} 540 1945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l177 lab=bias}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l179 lab=vbn_local}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=bias_unit L=8 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit of sink_b} 1140 1945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l181 lab=vbn_local}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l182 lab=vbn_local}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1900 0 0 {name=comp_bias model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l185 lab=bias_gate}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l186 lab=reset}
T {the source drains jump when their switches close and kick bias_gate, mostly by channel charge;
this puts back the overlap's part from the opposite edge (14 of 50 mV at tt), sized with the 340 um of source width} 1740 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1900 0 0 {name=comp_vbn model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1870 0 1 {name=l187 lab=vbn_gate}
C {devices/lab_pin.sym} 2400 1930 0 1 {name=l188 lab=reset_b}
T {same as comp_bias, for the sink drains on vbn_gate} 2340 1950 0 0 0.2 0.2 {}
T {local inverters} 0 2150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=inv_reset_p L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {l 0.25 for leakage in power-down} -60 2345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l189 lab=reset}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l191 lab=reset_b}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=inv_reset_n L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 540 2345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l193 lab=reset}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l194 lab=reset_b}
C {devices/lab_pin.sym} 620 2330 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 620 2300 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2300 0 0 {name=inv_clamp_p L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as inv_reset_p} 1140 2345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l197 lab=clamp}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1220 2330 0 1 {name=l199 lab=clamp_b}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2300 0 0 {name=inv_clamp_n L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 1740 2345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 2300 0 0 {name=l201 lab=clamp}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=l202 lab=clamp_b}
C {devices/lab_pin.sym} 1820 2330 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1820 2300 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2300 0 0 {name=inv_precharge_p L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as inv_reset_p} 2340 2345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l205 lab=precharge}
C {devices/lab_pin.sym} 2420 2270 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2420 2330 0 1 {name=l207 lab=precharge_b}
C {devices/lab_pin.sym} 2420 2300 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2300 0 0 {name=inv_precharge_n L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 2940 2345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 2300 0 0 {name=l209 lab=precharge}
C {devices/lab_pin.sym} 3020 2270 0 1 {name=l210 lab=precharge_b}
C {devices/lab_pin.sym} 3020 2330 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3020 2300 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=reset_clamp L=0.15 W=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds in_n harder through reset, where the unfinished reset stores what a change of jot
leaves on in_n; opens two slots before the clamp, which takes up its charge} 2340 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l213 lab=reset_b}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l214 lab=vpre_n}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l215 lab=in_n}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l216 lab=vpre_n}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=reset_clamp_replica L=0.15 W=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as reset_clamp} 2340 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l217 lab=reset_b}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l218 lab=vpre_n}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l219 lab=in_n_replica}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l220 lab=vpre_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=hold_bias L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens in power-down, so that park_bias holds the source gates alone,
and the bias port has only the diode and bias_copy to settle at wake-up} -60 2645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l221 lab=power_down_b}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l222 lab=bias}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l223 lab=bias_gate}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=hold_vbn L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as hold_bias, for the sink gates} 540 2645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l225 lab=power_down_b}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l226 lab=vbn_local}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l227 lab=vbn_gate}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=park_bias L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {parks the source gates at vss in power-down, so that they leave it from the same level
after a power-up, a long idle or a short power-down; as small as hold_bias} -60 2945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l245 lab=power_down}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l246 lab=bias_gate}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=park_vbn L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as park_bias, for the sink gates} 540 2945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l249 lab=power_down}
C {devices/lab_pin.sym} 620 2870 0 1 {name=l250 lab=vbn_gate}
C {devices/lab_pin.sym} 620 2930 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 620 2900 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=inv_power_down_p L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as inv_reset_p} 1140 2645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l229 lab=power_down}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l231 lab=power_down_b}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=inv_power_down_n L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 1740 2645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l233 lab=power_down}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l234 lab=power_down_b}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l236 lab=vss}
