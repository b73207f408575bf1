v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=col dir=in}
T {col} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=top dir=inout}
T {top} -95 14 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=track dir=in}
T {track} -95 74 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vdd dir=inout}
T {vdd} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vss dir=inout}
T {vss} -95 134 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
