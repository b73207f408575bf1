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
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=clock}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l4 lab=setb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pfet; 2/0.3 keeps the w/l of 1/0.15 at four times the area, for 8 mV of vth sigma against 13, and still restores the losing side within ns} 240 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 lab=resetb}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l8 lab=setb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pfet, same as m5} 540 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=setb}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l12 lab=resetb}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, same as m7} 840 -355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l13 lab=clock}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l16 lab=resetb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M3 L=0.6 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross nfet; 2/0.6 keeps the w/l of 1/0.3 at four times the area, for 4 mV of vth sigma against 11} 240 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l17 lab=resetb}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l19 lab=setb}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l20 lab=pdrain}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M4 L=0.6 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross nfet, same as m3} 540 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l21 lab=setb}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l23 lab=resetb}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l24 lab=ndrain}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge of the pair drain; its turn-off sets where the drain starts, so four times the minimum width halves its vth sigma} -60 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l25 lab=clock}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l28 lab=pdrain}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, same as m9} 840 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l29 lab=clock}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l32 lab=ndrain}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M1A L=1.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair half; 6 um2 a side keeps the offset sigma near 3.4 mV with the isolation and boost} 90 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 130 100 0 0 {name=l201 lab=pgate}
C {devices/lab_pin.sym} 170 70 0 1 {name=l202 lab=pdrain}
C {devices/lab_pin.sym} 170 130 0 1 {name=l203 lab=tail}
C {devices/lab_pin.sym} 170 100 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1B L=1.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {other half of m1, own mismatch draw} 240 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 100 0 0 {name=l205 lab=pgate}
C {devices/lab_pin.sym} 320 70 0 1 {name=l206 lab=pdrain}
C {devices/lab_pin.sym} 320 130 0 1 {name=l207 lab=tail}
C {devices/lab_pin.sym} 320 100 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2A L=1.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as m1a} 540 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l209 lab=ngate}
C {devices/lab_pin.sym} 620 70 0 1 {name=l210 lab=ndrain}
C {devices/lab_pin.sym} 620 130 0 1 {name=l211 lab=tail}
C {devices/lab_pin.sym} 620 100 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M2B L=1.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as m1b} 690 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 730 100 0 0 {name=l213 lab=ngate}
C {devices/lab_pin.sym} 770 70 0 1 {name=l214 lab=ndrain}
C {devices/lab_pin.sym} 770 130 0 1 {name=l215 lab=tail}
C {devices/lab_pin.sym} 770 100 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 350 0 0 {name=MT L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked tail, in triode, stronger than the pair} 390 395 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 350 0 0 {name=l41 lab=clock}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strobe inverter, minimum size} -60 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 650 0 0 {name=l217 lab=strobe}
C {devices/lab_pin.sym} 20 620 0 1 {name=l218 lab=strobe_b}
C {devices/lab_pin.sym} 20 680 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on in power-down with no vds, so l 0.15 leaks nothing} -60 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 450 0 0 {name=l221 lab=strobe}
C {devices/lab_pin.sym} 20 480 0 1 {name=l222 lab=strobe_b}
C {devices/lab_pin.sym} 20 420 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock inverter, its delay opens the isolation before the tail fires} 240 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 650 0 0 {name=l225 lab=strobe_b}
C {devices/lab_pin.sym} 320 620 0 1 {name=l226 lab=clock}
C {devices/lab_pin.sym} 320 680 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 320 650 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MIP2 L=0.25 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives tail, precharge and boost caps; off in power-down, l 0.25 for leakage} 240 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 450 0 0 {name=l229 lab=strobe_b}
C {devices/lab_pin.sym} 320 480 0 1 {name=l230 lab=clock}
C {devices/lab_pin.sym} 320 420 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 320 450 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MSN1 L=0.15 W=1.1 nf=1 mult=1
ad=0.319 as=0.319 pd=2.78 ps=2.78
nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {isolation gate; at ss_cold the input level leaves it near threshold, and at 1.1 um its kit sigma of 19 mV keeps the gate within a few ns of out} 540 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 650 0 0 {name=l233 lab=strobe_b}
C {devices/lab_pin.sym} 620 620 0 1 {name=l234 lab=inp}
C {devices/lab_pin.sym} 620 680 0 1 {name=l235 lab=pgate}
C {devices/lab_pin.sym} 620 650 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MSP1 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet half of the isolation gate, opens first and cancels part of the nfet charge} 540 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 450 0 0 {name=l237 lab=strobe}
C {devices/lab_pin.sym} 620 480 0 1 {name=l238 lab=inp}
C {devices/lab_pin.sym} 620 420 0 1 {name=l239 lab=pgate}
C {devices/lab_pin.sym} 620 450 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MSN2 L=0.15 W=1.1 nf=1 mult=1
ad=0.319 as=0.319 pd=2.78 ps=2.78
nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as msn1} 840 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 650 0 0 {name=l241 lab=strobe_b}
C {devices/lab_pin.sym} 920 620 0 1 {name=l242 lab=inn}
C {devices/lab_pin.sym} 920 680 0 1 {name=l243 lab=ngate}
C {devices/lab_pin.sym} 920 650 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MSP2 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as msp1} 840 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 450 0 0 {name=l245 lab=strobe}
C {devices/lab_pin.sym} 920 480 0 1 {name=l246 lab=inn}
C {devices/lab_pin.sym} 920 420 0 1 {name=l247 lab=ngate}
C {devices/lab_pin.sym} 920 450 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 550 0 0 {name=CBP model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l300 lab=pgate}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l301 lab=clock}
T {boost, the smallest mim; clock lifts the isolated gate by the charge the pair channel takes} 1140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 550 0 0 {name=CBN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l302 lab=ngate}
C {devices/lab_pin.sym} 1500 580 0 1 {name=l303 lab=clock}
T {same as cbp} 1440 600 0 0 0.2 0.2 {}
