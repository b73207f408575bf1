v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference branch} 0 -260 0 0 0.3 0.3 {}
T {output branch, 1:6} 320 -260 0 0 0.3 0.3 {}
T {power-down} 640 -260 0 0 0.3 0.3 {}
T {cta bias copy, 0.5 uA} 960 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mbias
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l34 lab=bias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l36 lab=sbias}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l37 lab=vss}
T {half a unit; no cascode, which the 0.4 V degeneration leaves no headroom for at ss_cold (bias at 0.53 V), where in triode it passed the reset kicks on bias to ibias} 1090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 110 0 0 {name=Rbias
W=0.35
L=740
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l38 lab=sbias}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1040 110 0 0 {name=l40 lab=vss}
T {805 k: 0.4 V at 0.5 uA as in the mirror, and 0.5 % over its 800 k, because the drain on bias sits about 0.2 V above a cascoded drain and at tt drew 0.4 % more} 1080 100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=col}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=power_down}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=bias}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -150 0 0 {name=Rcas
W=0.35
L=230
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l3 lab=vss}
T {250 k: cascode gate 0.25 V above vbn at 1 uA} 120 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=Mref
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
C {devices/lab_pin.sym} 100 -30 0 1 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 60 0 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 100 30 0 1 {name=l6 lab=sref}
C {devices/lab_pin.sym} 100 0 0 1 {name=l7 lab=vss}
T {long unit: mirror matching, 1 uA near weak inversion} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 110 0 0 {name=Rref
W=0.35
L=368
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 80 0 0 {name=l8 lab=sref}
C {devices/lab_pin.sym} 100 140 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 80 110 0 0 {name=l10 lab=vss}
T {400 k: 0.4 V degeneration at 1 uA, so the sink's noise current is the resistor's, 4kT/R} 120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=Mcas
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l11 lab=col}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l14 lab=vss}
T {4 um keeps the kick of the column on the cascode gate, and so on the mirror, small. Full current down to 0.5 V at ss_cold} 450 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mout
L=2
W=2
nf=1
mult=6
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=sout}
C {devices/lab_pin.sym} 420 0 0 1 {name=l18 lab=vss}
T {six units, because the follower gm at 6 uA sets the column time constant of 25 ns, and five units miss the jot change at ff_hot} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 110 0 0 {name=Rout
W=0.35
L=368
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 420 80 0 0 {name=l19 lab=sout}
C {devices/lab_pin.sym} 420 140 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 400 110 0 0 {name=l21 lab=vss}
T {six unit resistors in parallel} 440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=Moffn
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l23 lab=power_down}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l25 lab=vss}
T {grounds the mirror gates} 750 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mshunt
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l27 lab=power_down}
C {devices/lab_pin.sym} 720 30 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l29 lab=vss}
T {shunts ibias and the cascode gate} 750 -20 0 0 0.2 0.2 {}
