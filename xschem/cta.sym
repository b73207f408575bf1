v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 80 100 80 {}
L 4 -100 -140 -100 80 {}
L 4 100 -140 100 80 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=top dir=inout}
T {top} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ref dir=in}
T {ref} -95 -106 0 0 0.2 0.2 {}
L 4 120 -120 100 -120 {}
B 5 117.5 -122.5 122.5 -117.5 {name=out dir=out}
T {out} 95 -126 0 1 0.2 0.2 {}
L 4 120 -100 100 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=outr dir=out}
T {outr} 95 -106 0 1 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vpre_p dir=in}
T {vpre_p} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vpre_n dir=in}
T {vpre_n} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vout dir=in}
T {vout} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=bias dir=in}
T {bias} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=reset dir=in}
T {reset} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=clamp dir=in}
T {clamp} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=precharge dir=in}
T {precharge} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=power_down dir=in}
T {power_down} -95 54 0 0 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
T {vdd} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} -25 -160 0 0 0.25 0.25 {}
T {@name} -25 85 0 0 0.2 0.2 {}
