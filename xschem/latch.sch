v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum size, has 425 ns to restore} -60 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=strobe}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l4 lab=setb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pfet, restores the losing side fast} 240 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 lab=resetb}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l8 lab=setb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pfet, same as m5} 540 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=setb}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l12 lab=resetb}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, same as m7} 840 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l13 lab=strobe}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l16 lab=resetb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross nfet, l 0.3 cuts its vth sigma from 22 to 9 mV} 240 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l17 lab=resetb}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l19 lab=setb}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l20 lab=pdrain}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross nfet, same as m3} 540 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l21 lab=setb}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l23 lab=resetb}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l24 lab=ndrain}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge of the pair drain, minimum size} -60 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l25 lab=strobe}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l28 lab=pdrain}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, same as m9} 840 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l29 lab=strobe}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l32 lab=ndrain}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1 L=1 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, 4 um2 gives 2.7 mV pair vth sigma} 240 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 320 100 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 320 70 0 1 {name=l35 lab=pdrain}
C {devices/lab_pin.sym} 320 130 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2 L=1 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, same as m1, separate mismatch draw} 540 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 620 100 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 70 0 1 {name=l39 lab=ndrain}
C {devices/lab_pin.sym} 620 130 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 450 350 0 0 {name=MT L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked tail, in triode, stronger than the pair} 390 395 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 350 0 0 {name=l41 lab=strobe}
C {devices/lab_pin.sym} 470 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 470 320 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 470 380 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP1 L=0.25 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in hold with full vds, l 0.25 for leakage} 1240 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l45 lab=setb}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l48 lab=dout}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP2 L=0.25 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as mp1} 1540 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l49 lab=doutb}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l52 lab=dout}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -150 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nand stack, drives the 10 fF output load} 1390 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1430 -150 0 0 {name=l53 lab=doutb}
C {devices/lab_pin.sym} 1470 -150 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1470 -180 0 1 {name=l55 lab=dout}
C {devices/lab_pin.sym} 1470 -120 0 1 {name=l56 lab=setstack}
C {sky130_fd_pr/nfet_01v8.sym} 1450 100 0 0 {name=MN2 L=0.15 W=0.6 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {setb on the rail end so its load does not follow the held bit} 1390 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l57 lab=setb}
C {devices/lab_pin.sym} 1470 100 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1470 70 0 1 {name=l59 lab=setstack}
C {devices/lab_pin.sym} 1470 130 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MP3 L=0.25 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as mp1} 1940 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l61 lab=resetb}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l64 lab=doutb}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=MP4 L=0.25 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as mp1} 2240 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l65 lab=dout}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l68 lab=doutb}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -150 0 0 {name=MN3 L=0.15 W=0.6 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as mn1} 2090 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2130 -150 0 0 {name=l69 lab=dout}
C {devices/lab_pin.sym} 2170 -150 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2170 -180 0 1 {name=l71 lab=doutb}
C {devices/lab_pin.sym} 2170 -120 0 1 {name=l72 lab=resetstack}
C {sky130_fd_pr/nfet_01v8.sym} 2150 100 0 0 {name=MN4 L=0.15 W=0.6 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as mn2} 2090 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2130 100 0 0 {name=l73 lab=resetb}
C {devices/lab_pin.sym} 2170 100 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2170 70 0 1 {name=l75 lab=resetstack}
C {devices/lab_pin.sym} 2170 130 0 1 {name=l76 lab=vss}
C {devices/capa.sym} 1150 350 0 0 {name=Cw1
m=1
value=1f}
C {devices/lab_pin.sym} 1150 320 0 1 {name=l77 lab=setb}
C {devices/lab_pin.sym} 1150 380 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 1300 350 0 0 {name=Cw2
m=1
value=1f}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l79 lab=resetb}
C {devices/lab_pin.sym} 1300 380 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 1450 350 0 0 {name=Cw3
m=1
value=1f}
C {devices/lab_pin.sym} 1450 320 0 1 {name=l81 lab=strobe}
C {devices/lab_pin.sym} 1450 380 0 1 {name=l82 lab=vss}
T {wire-load estimates, about 10 um of metal each} 1100 420 0 0 0.2 0.2 {}
