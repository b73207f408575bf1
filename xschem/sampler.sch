v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track gate} 0 -260 0 0 0.3 0.3 {}
T {local inverters} 800 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=track}
C {devices/iopin.sym} -200 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -120 0 0 {name=Mtn
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483
nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -150 0 1 {name=l1 lab=col}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l2 lab=track}
C {devices/lab_pin.sym} 100 -90 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l4 lab=vss}
T {wide: col near 1 V leaves little vgs at ss_cold} 130 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 0 0 0 {name=Mtp
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242
nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l5 lab=col}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 lab=track_b}
C {devices/lab_pin.sym} 100 30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 lab=col}
T {well on col: no body effect, carries most of the current} 130 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 100 0 0 {name=Cw1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 70 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} 200 130 0 1 {name=l10 lab=vss}
T {wire-load estimate, top to CS} 230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -120 0 0 {name=Mitp
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l20 lab=track}
C {devices/lab_pin.sym} 900 -90 0 1 {name=l21 lab=track_b}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l22 lab=vdd}
T {L = 0.25: leakage in power-down} 930 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -40 0 0 {name=Mitn
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l23 lab=track_b}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l24 lab=track}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l26 lab=vss}
