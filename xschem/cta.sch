v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -600 -160 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -600 -120 0 0 {name=p3 lab=ref}
C {devices/opin.sym} -600 -80 0 0 {name=p4 lab=out}
C {devices/opin.sym} -600 -40 0 0 {name=p5 lab=outr}
C {devices/ipin.sym} -600 0 0 0 {name=p6 lab=vpre}
C {devices/ipin.sym} -600 40 0 0 {name=p7 lab=bias}
C {devices/ipin.sym} -600 80 0 0 {name=p8 lab=reset}
C {devices/ipin.sym} -600 120 0 0 {name=p9 lab=clamp}
C {devices/ipin.sym} -600 160 0 0 {name=p10 lab=precharge}
C {devices/ipin.sym} -600 200 0 0 {name=p11 lab=power_down}
C {devices/iopin.sym} -600 240 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 280 0 0 {name=p13 lab=vss}
T {main core} 0 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=top}
T {1 pf, in on the top plate} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=CREF model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 380 30 0 1 {name=l4 lab=ref}
T {10 ff, 50 mv on ref gives 0.5 mv at the column} 320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MP L=0.18 W=40 nf=2 mult=1
ad=5.8 as=11.6 pd=40.58 ps=81.16
nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 780 30 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 lab=a}
T {wide for headroom, l=0.18 for gm/gds on out, nf=2 halves the drain on out} 700 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MN L=0.25 W=40 nf=2 mult=1
ad=5.8 as=11.6 pd=40.58 ps=81.16
nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l12 lab=vss}
T {wide for headroom, l=0.25 for gm/gds on out, nf=2 halves the drain on out} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=MPD L=0.18 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l13 lab=vpre}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l14 lab=a}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l15 lab=vpre}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l16 lab=a}
T {narrow, so mp takes over 90 % of the reset current} 1460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MND L=0.18 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l17 lab=vpre}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l18 lab=vpre}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l20 lab=vss}
T {narrow, so mn takes about 95 % of the reset current} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 0 0 0 {name=CTA model=cap_mim_m3_1 W=19.3 L=19.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l21 lab=a}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l22 lab=vss}
T {ratioed to ctb by n_n/n_p to balance the tails} 2220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 0 0 0 {name=CTB model=cap_mim_m3_1 W=22.2 L=22.2 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l24 lab=vss}
T {3 pf sets the cta-node kt/c noise} 2600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 0 0 0 {name=MPRE_N L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l25 lab=precharge}
C {devices/lab_pin.sym} 3060 -30 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 3060 30 0 1 {name=l27 lab=vpre}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l28 lab=vss}
T {minimum, to keep injection and capacitance off out} 2980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 0 0 0 {name=MPRE_P L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 0 0 0 {name=l29 lab=precharge_b}
C {devices/lab_pin.sym} 3440 -30 0 1 {name=l30 lab=vpre}
C {devices/lab_pin.sym} 3440 30 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l32 lab=vdd}
T {twice the nfet to balance the injection} 3360 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 0 0 0 {name=CWIRE_OUT m=1 value=5f}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l34 lab=vss}
T {wire-load estimate} 3740 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 4028 0 0 0 {name=CWIRE_IN m=1 value=5f}
C {devices/lab_pin.sym} 4028 -30 0 1 {name=l35 lab=in}
C {devices/lab_pin.sym} 4028 30 0 1 {name=l36 lab=vss}
T {wire-load estimate} 3968 45 0 0 0.2 0.2 {}
T {reset current for a} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MREF L=2 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l37 lab=vbn_local}
C {devices/lab_pin.sym} 20 230 0 1 {name=l38 lab=reference_drain}
C {devices/lab_pin.sym} 20 290 0 1 {name=l39 lab=reference_source}
C {devices/lab_pin.sym} 20 260 0 1 {name=l40 lab=vss}
T {two sink units in one, 2 ua for the pfet mirror} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 380 260 0 0 {name=RREF W=0.69 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 230 0 1 {name=l41 lab=reference_source}
C {devices/lab_pin.sym} 380 290 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 360 260 0 0 {name=l43 lab=vss}
T {50 k, half the unit resistor} 320 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MREF_SWITCH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 260 0 0 {name=l44 lab=reset_late}
C {devices/lab_pin.sym} 780 230 0 1 {name=l45 lab=mirror_diode}
C {devices/lab_pin.sym} 780 290 0 1 {name=l46 lab=reference_drain}
C {devices/lab_pin.sym} 780 260 0 1 {name=l47 lab=vss}
T {carries 2 ua only} 700 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 260 0 0 {name=MDIODE L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l48 lab=mirror_gate}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l50 lab=mirror_diode}
C {devices/lab_pin.sym} 1160 260 0 1 {name=l51 lab=vdd}
T {large area for about 2 % matching, l=3 for leakage in power-down} 1080 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=MHOLD L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l52 lab=reset_late}
C {devices/lab_pin.sym} 1540 230 0 1 {name=l53 lab=mirror_gate}
C {devices/lab_pin.sym} 1540 290 0 1 {name=l54 lab=mirror_diode}
C {devices/lab_pin.sym} 1540 260 0 1 {name=l55 lab=vss}
T {nfet, the gate sits about 1.2 v below vdd, long for low leakage} 1460 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 260 0 0 {name=MPARK_GATE L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l56 lab=power_down_b}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l58 lab=mirror_gate}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l59 lab=vdd}
T {turns the mirror off in power-down} 1840 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 260 0 0 {name=MSOURCE1 L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l60 lab=mirror_gate}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l62 lab=mirror_out}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l63 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 2220 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 260 0 0 {name=MSOURCE2 L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 260 0 0 {name=l64 lab=mirror_gate}
C {devices/lab_pin.sym} 2680 230 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2680 290 0 1 {name=l66 lab=mirror_out}
C {devices/lab_pin.sym} 2680 260 0 1 {name=l67 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 2600 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 260 0 0 {name=MSOURCE3 L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 260 0 0 {name=l68 lab=mirror_gate}
C {devices/lab_pin.sym} 3060 230 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 3060 290 0 1 {name=l70 lab=mirror_out}
C {devices/lab_pin.sym} 3060 260 0 1 {name=l71 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 2980 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 260 0 0 {name=MSOURCE4 L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 260 0 0 {name=l72 lab=mirror_gate}
C {devices/lab_pin.sym} 3440 230 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 3440 290 0 1 {name=l74 lab=mirror_out}
C {devices/lab_pin.sym} 3440 260 0 1 {name=l75 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 3360 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 260 0 0 {name=MSOURCE_SWITCH L=0.25 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 260 0 0 {name=l76 lab=reset_b}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l77 lab=mirror_out}
C {devices/lab_pin.sym} 3820 290 0 1 {name=l78 lab=a}
C {devices/lab_pin.sym} 3820 260 0 1 {name=l79 lab=vdd}
T {few mv at 8 ua, l=0.25 for leakage in power-down} 3740 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 260 0 0 {name=MPARK_A L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4160 260 0 0 {name=l80 lab=power_down}
C {devices/lab_pin.sym} 4200 230 0 1 {name=l81 lab=a}
C {devices/lab_pin.sym} 4200 290 0 1 {name=l82 lab=vpre}
C {devices/lab_pin.sym} 4200 260 0 1 {name=l83 lab=vss}
T {parks a at vpre in power-down} 4120 305 0 0 0.2 0.2 {}
T {reset current for b and parking} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSINK L=2 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l84 lab=vbn_local}
C {devices/lab_pin.sym} 20 490 0 1 {name=l85 lab=sink_drain}
C {devices/lab_pin.sym} 20 550 0 1 {name=l86 lab=sink_source}
C {devices/lab_pin.sym} 20 520 0 1 {name=l87 lab=vss}
T {eight sink units in one, 8 ua} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 380 520 0 0 {name=RSINK W=2.85 L=108.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 490 0 1 {name=l88 lab=sink_source}
C {devices/lab_pin.sym} 380 550 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 360 520 0 0 {name=l90 lab=vss}
T {12.5 k, an eighth of the unit resistor} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 520 0 0 {name=MSINK_SWITCH L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 520 0 0 {name=l91 lab=reset}
C {devices/lab_pin.sym} 780 490 0 1 {name=l92 lab=b}
C {devices/lab_pin.sym} 780 550 0 1 {name=l93 lab=sink_drain}
C {devices/lab_pin.sym} 780 520 0 1 {name=l94 lab=vss}
T {few mv at 8 ua} 700 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=MPARK_B L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l95 lab=power_down}
C {devices/lab_pin.sym} 1160 490 0 1 {name=l96 lab=b}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l97 lab=vpre}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l98 lab=vss}
T {parks b at vpre in power-down} 1080 565 0 0 0.2 0.2 {}
T {replica core} 0 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CS_REPLICA model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l99 lab=in_replica}
C {devices/lab_pin.sym} 0 810 0 1 {name=l100 lab=vss}
T {equal to cs, far plate on vss} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 780 0 0 {name=CREF_REPLICA model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=l101 lab=in_replica}
C {devices/lab_pin.sym} 380 810 0 1 {name=l102 lab=vss}
T {equal to cref} 320 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 780 0 0 {name=MP_REPLICA L=0.18 W=40 nf=2 mult=1
ad=5.8 as=11.6 pd=40.58 ps=81.16
nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 780 0 0 {name=l103 lab=in_replica}
C {devices/lab_pin.sym} 780 750 0 1 {name=l104 lab=a_replica}
C {devices/lab_pin.sym} 780 810 0 1 {name=l105 lab=outr}
C {devices/lab_pin.sym} 780 780 0 1 {name=l106 lab=a_replica}
T {wide for headroom, l=0.18 for gm/gds on out, nf=2 halves the drain on out} 700 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=MN_REPLICA L=0.25 W=40 nf=2 mult=1
ad=5.8 as=11.6 pd=40.58 ps=81.16
nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l107 lab=in_replica}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l108 lab=outr}
C {devices/lab_pin.sym} 1160 810 0 1 {name=l109 lab=b_replica}
C {devices/lab_pin.sym} 1160 780 0 1 {name=l110 lab=vss}
T {wide for headroom, l=0.25 for gm/gds on out, nf=2 halves the drain on out} 1080 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 780 0 0 {name=MPD_REPLICA L=0.18 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l111 lab=vpre}
C {devices/lab_pin.sym} 1540 750 0 1 {name=l112 lab=a_replica}
C {devices/lab_pin.sym} 1540 810 0 1 {name=l113 lab=vpre}
C {devices/lab_pin.sym} 1540 780 0 1 {name=l114 lab=a_replica}
T {narrow, so mp takes over 90 % of the reset current} 1460 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 780 0 0 {name=MND_REPLICA L=0.18 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 780 0 0 {name=l115 lab=vpre}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l116 lab=vpre}
C {devices/lab_pin.sym} 1920 810 0 1 {name=l117 lab=b_replica}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l118 lab=vss}
T {narrow, so mn takes about 95 % of the reset current} 1840 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 780 0 0 {name=CTA_REPLICA model=cap_mim_m3_1 W=19.3 L=19.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2280 750 0 1 {name=l119 lab=a_replica}
C {devices/lab_pin.sym} 2280 810 0 1 {name=l120 lab=vss}
T {ratioed to ctb by n_n/n_p to balance the tails} 2220 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 780 0 0 {name=CTB_REPLICA model=cap_mim_m3_1 W=22.2 L=22.2 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2660 750 0 1 {name=l121 lab=b_replica}
C {devices/lab_pin.sym} 2660 810 0 1 {name=l122 lab=vss}
T {3 pf sets the cta-node kt/c noise} 2600 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 780 0 0 {name=MPRE_N_REPLICA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 780 0 0 {name=l123 lab=precharge}
C {devices/lab_pin.sym} 3060 750 0 1 {name=l124 lab=outr}
C {devices/lab_pin.sym} 3060 810 0 1 {name=l125 lab=vpre}
C {devices/lab_pin.sym} 3060 780 0 1 {name=l126 lab=vss}
T {minimum, to keep injection and capacitance off out} 2980 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 780 0 0 {name=MPRE_P_REPLICA L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 780 0 0 {name=l127 lab=precharge_b}
C {devices/lab_pin.sym} 3440 750 0 1 {name=l128 lab=vpre}
C {devices/lab_pin.sym} 3440 810 0 1 {name=l129 lab=outr}
C {devices/lab_pin.sym} 3440 780 0 1 {name=l130 lab=vdd}
T {twice the nfet to balance the injection} 3360 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 780 0 0 {name=CWIRE_OUT_REPLICA m=1 value=5f}
C {devices/lab_pin.sym} 3800 750 0 1 {name=l131 lab=outr}
C {devices/lab_pin.sym} 3800 810 0 1 {name=l132 lab=vss}
T {wire-load estimate} 3740 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 4028 780 0 0 {name=CWIRE_IN_REPLICA m=1 value=5f}
C {devices/lab_pin.sym} 4028 750 0 1 {name=l133 lab=in_replica}
C {devices/lab_pin.sym} 4028 810 0 1 {name=l134 lab=vss}
T {wire-load estimate} 3968 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4332 780 0 0 {name=MCLAMP_N L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4312 780 0 0 {name=l135 lab=clamp}
C {devices/lab_pin.sym} 4352 750 0 1 {name=l136 lab=in_replica}
C {devices/lab_pin.sym} 4352 810 0 1 {name=l137 lab=vpre}
C {devices/lab_pin.sym} 4352 780 0 1 {name=l138 lab=vss}
T {same as the sampler clamp so the injections match} 4272 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4712 780 0 0 {name=MCLAMP_P L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4692 780 0 0 {name=l139 lab=clamp_b}
C {devices/lab_pin.sym} 4732 750 0 1 {name=l140 lab=vpre}
C {devices/lab_pin.sym} 4732 810 0 1 {name=l141 lab=in_replica}
C {devices/lab_pin.sym} 4732 780 0 1 {name=l142 lab=vdd}
T {same as the sampler clamp, well on vdd} 4652 825 0 0 0.2 0.2 {}
T {reset current for a_replica} 0 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MREF_REPLICA L=2 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l143 lab=vbn_local}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l144 lab=reference_drain_replica}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l145 lab=reference_source_replica}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l146 lab=vss}
T {two sink units in one, 2 ua for the pfet mirror} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 380 1040 0 0 {name=RREF_REPLICA W=0.69 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l147 lab=reference_source_replica}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 360 1040 0 0 {name=l149 lab=vss}
T {50 k, half the unit resistor} 320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1040 0 0 {name=MREF_SWITCH_REPLICA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l150 lab=reset_late}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l151 lab=mirror_diode_replica}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l152 lab=reference_drain_replica}
C {devices/lab_pin.sym} 780 1040 0 1 {name=l153 lab=vss}
T {carries 2 ua only} 700 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1040 0 0 {name=MDIODE_REPLICA L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l154 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 1160 1010 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l156 lab=mirror_diode_replica}
C {devices/lab_pin.sym} 1160 1040 0 1 {name=l157 lab=vdd}
T {large area for about 2 % matching, l=3 for leakage in power-down} 1080 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1040 0 0 {name=MHOLD_REPLICA L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1040 0 0 {name=l158 lab=reset_late}
C {devices/lab_pin.sym} 1540 1010 0 1 {name=l159 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 1540 1070 0 1 {name=l160 lab=mirror_diode_replica}
C {devices/lab_pin.sym} 1540 1040 0 1 {name=l161 lab=vss}
T {nfet, the gate sits about 1.2 v below vdd, long for low leakage} 1460 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1040 0 0 {name=MPARK_GATE_REPLICA L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1040 0 0 {name=l162 lab=power_down_b}
C {devices/lab_pin.sym} 1920 1010 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l164 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 1920 1040 0 1 {name=l165 lab=vdd}
T {turns the mirror off in power-down} 1840 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1040 0 0 {name=MSOURCE1_REPLICA L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1040 0 0 {name=l166 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 2300 1010 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2300 1070 0 1 {name=l168 lab=mirror_out_replica}
C {devices/lab_pin.sym} 2300 1040 0 1 {name=l169 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 2220 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 1040 0 0 {name=MSOURCE2_REPLICA L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1040 0 0 {name=l170 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 2680 1010 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2680 1070 0 1 {name=l172 lab=mirror_out_replica}
C {devices/lab_pin.sym} 2680 1040 0 1 {name=l173 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 2600 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1040 0 0 {name=MSOURCE3_REPLICA L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1040 0 0 {name=l174 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 3060 1010 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 3060 1070 0 1 {name=l176 lab=mirror_out_replica}
C {devices/lab_pin.sym} 3060 1040 0 1 {name=l177 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 2980 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 1040 0 0 {name=MSOURCE4_REPLICA L=3 W=6 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1040 0 0 {name=l178 lab=mirror_gate_replica}
C {devices/lab_pin.sym} 3440 1010 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 3440 1070 0 1 {name=l180 lab=mirror_out_replica}
C {devices/lab_pin.sym} 3440 1040 0 1 {name=l181 lab=vdd}
T {one of four copies of mdiode, 8 ua in all} 3360 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1040 0 0 {name=MSOURCE_SWITCH_REPLICA L=0.25 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 1040 0 0 {name=l182 lab=reset_b}
C {devices/lab_pin.sym} 3820 1010 0 1 {name=l183 lab=mirror_out_replica}
C {devices/lab_pin.sym} 3820 1070 0 1 {name=l184 lab=a_replica}
C {devices/lab_pin.sym} 3820 1040 0 1 {name=l185 lab=vdd}
T {few mv at 8 ua, l=0.25 for leakage in power-down} 3740 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 1040 0 0 {name=MPARK_A_REPLICA L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4160 1040 0 0 {name=l186 lab=power_down}
C {devices/lab_pin.sym} 4200 1010 0 1 {name=l187 lab=a_replica}
C {devices/lab_pin.sym} 4200 1070 0 1 {name=l188 lab=vpre}
C {devices/lab_pin.sym} 4200 1040 0 1 {name=l189 lab=vss}
T {parks a at vpre in power-down} 4120 1085 0 0 0.2 0.2 {}
T {reset current for b_replica and parking} 0 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MSINK_REPLICA L=2 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l190 lab=vbn_local}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l191 lab=sink_drain_replica}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l192 lab=sink_source_replica}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l193 lab=vss}
T {eight sink units in one, 8 ua} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 380 1300 0 0 {name=RSINK_REPLICA W=2.85 L=108.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l194 lab=sink_source_replica}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l196 lab=vss}
T {12.5 k, an eighth of the unit resistor} 320 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1300 0 0 {name=MSINK_SWITCH_REPLICA L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l197 lab=reset}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l198 lab=b_replica}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l199 lab=sink_drain_replica}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l200 lab=vss}
T {few mv at 8 ua} 700 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 0 {name=MPARK_B_REPLICA L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l201 lab=power_down}
C {devices/lab_pin.sym} 1160 1270 0 1 {name=l202 lab=b_replica}
C {devices/lab_pin.sym} 1160 1330 0 1 {name=l203 lab=vpre}
C {devices/lab_pin.sym} 1160 1300 0 1 {name=l204 lab=vss}
T {parks b at vpre in power-down} 1080 1345 0 0 0.2 0.2 {}
T {local inverters} 0 1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=MINV_RESET_P L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l205 lab=reset}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l207 lab=reset_b}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l208 lab=vdd}
T {l=0.25 for leakage in power-down} -60 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MINV_RESET_N L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l209 lab=reset}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l210 lab=reset_b}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l212 lab=vss}
T {minimum} -60 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1520 0 0 {name=MINV_PRECHARGE_P L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1520 0 0 {name=l213 lab=precharge}
C {devices/lab_pin.sym} 780 1490 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 780 1550 0 1 {name=l215 lab=precharge_b}
C {devices/lab_pin.sym} 780 1520 0 1 {name=l216 lab=vdd}
T {l=0.25 for leakage in power-down} 700 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1640 0 0 {name=MINV_PRECHARGE_N L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l217 lab=precharge}
C {devices/lab_pin.sym} 780 1610 0 1 {name=l218 lab=precharge_b}
C {devices/lab_pin.sym} 780 1670 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 780 1640 0 1 {name=l220 lab=vss}
T {minimum} 700 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1520 0 0 {name=MINV_CLAMP_P L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1520 0 0 {name=l221 lab=clamp}
C {devices/lab_pin.sym} 1540 1490 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1540 1550 0 1 {name=l223 lab=clamp_b}
C {devices/lab_pin.sym} 1540 1520 0 1 {name=l224 lab=vdd}
T {l=0.25 for leakage in power-down} 1460 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1640 0 0 {name=MINV_CLAMP_N L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1640 0 0 {name=l225 lab=clamp}
C {devices/lab_pin.sym} 1540 1610 0 1 {name=l226 lab=clamp_b}
C {devices/lab_pin.sym} 1540 1670 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1540 1640 0 1 {name=l228 lab=vss}
T {minimum} 1460 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1520 0 0 {name=MINV_POWER_DOWN_P L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1520 0 0 {name=l229 lab=power_down}
C {devices/lab_pin.sym} 2300 1490 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 2300 1550 0 1 {name=l231 lab=power_down_b}
C {devices/lab_pin.sym} 2300 1520 0 1 {name=l232 lab=vdd}
T {l=0.25 for leakage in power-down} 2220 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1640 0 0 {name=MINV_POWER_DOWN_N L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1640 0 0 {name=l233 lab=power_down}
C {devices/lab_pin.sym} 2300 1610 0 1 {name=l234 lab=power_down_b}
C {devices/lab_pin.sym} 2300 1670 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2300 1640 0 1 {name=l236 lab=vss}
T {minimum} 2220 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 1520 0 0 {name=MINV_RESET_LATE_P L=0.25 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1520 0 0 {name=l237 lab=reset_b}
C {devices/lab_pin.sym} 3060 1490 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 3060 1550 0 1 {name=l239 lab=reset_late}
C {devices/lab_pin.sym} 3060 1520 0 1 {name=l240 lab=vdd}
T {second stage delays reset_late behind mhold} 2980 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1640 0 0 {name=MINV_RESET_LATE_N L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1640 0 0 {name=l241 lab=reset_b}
C {devices/lab_pin.sym} 3060 1610 0 1 {name=l242 lab=reset_late}
C {devices/lab_pin.sym} 3060 1670 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 3060 1640 0 1 {name=l244 lab=vss}
T {minimum} 2980 1685 0 0 0.2 0.2 {}
T {local bias, kept apart from the column sink} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MBIAS_DIODE
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lb2 lab=bias}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lb3 lab=bias}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lb4 lab=vdd}
T {takes the sink's 0.5 uA copy, so switching here never reaches vbn} 50 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 1800 0 0 {name=MBIAS_COPY
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1770 0 1 {name=lb5 lab=vdd}
C {devices/lab_pin.sym} 360 1800 0 0 {name=lb6 lab=bias}
C {devices/lab_pin.sym} 400 1830 0 1 {name=lb7 lab=vbn_local}
C {devices/lab_pin.sym} 400 1800 0 1 {name=lb8 lab=vdd}
T {twice the diode, 1 uA into the local unit} 430 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1800 0 0 {name=MBIAS_UNIT
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1770 0 1 {name=lb9 lab=vbn_local}
C {devices/lab_pin.sym} 740 1800 0 0 {name=lb10 lab=vbn_local}
C {devices/lab_pin.sym} 780 1830 0 1 {name=lb11 lab=bias_source}
C {devices/lab_pin.sym} 780 1800 0 1 {name=lb12 lab=vss}
T {copy of the sink unit, so vbn_local sits at the sink's vbn} 810 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1800 0 0 {name=RBIAS_UNIT
W=0.35
L=92
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 1770 0 0 {name=lb13 lab=bias_source}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=lb14 lab=vss}
C {devices/lab_pin.sym} 1120 1800 0 0 {name=lb15 lab=vss}
T {100 k, the unit resistor} 1160 1790 0 0 0.2 0.2 {}
