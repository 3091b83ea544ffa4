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
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
B 5 117.5 -2.5 122.5 2.5 {name=vctrl dir=inout}
L 4 120 0 100 0 {}
T {vctrl} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=c1 dir=inout}
L 4 120 20 100 20 {}
T {c1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 120 40 100 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
