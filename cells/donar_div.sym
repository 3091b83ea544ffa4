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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=clk dir=in}
L 4 -120 0 -100 0 {}
T {clk} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=p3 dir=in}
L 4 -120 20 -100 20 {}
T {p3} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=p2 dir=in}
L 4 -120 40 -100 40 {}
T {p2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=p1 dir=in}
L 4 -120 60 -100 60 {}
T {p1} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=p0 dir=in}
L 4 -120 80 -100 80 {}
T {p0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rst dir=in}
L 4 -120 100 -100 100 {}
T {rst} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=fb dir=out}
L 4 100 0 120 0 {}
T {fb} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
L 4 100 20 120 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
