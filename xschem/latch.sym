v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
T {inp} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
T {inn} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=strobe dir=in}
T {strobe} -55 14 0 0 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=dout dir=out}
T {dout} 55 -46 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
T {vdd} 55 -6 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -25 -80 0 0 0.25 0.25 {}
T {@name} -25 65 0 0 0.2 0.2 {}
