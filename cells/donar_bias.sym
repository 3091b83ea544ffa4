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
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
L 4 -120 0 -100 0 {}
T {en} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ibosc dir=out}
L 4 100 0 120 0 {}
T {ibosc} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ibbuf1 dir=out}
L 4 100 20 120 20 {}
T {ibbuf1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ibbuf2 dir=out}
L 4 100 40 120 40 {}
T {ibbuf2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ibcp dir=out}
L 4 100 60 120 60 {}
T {ibcp} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=ibvmon dir=out}
L 4 100 80 120 80 {}
T {ibvmon} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vmid dir=out}
L 4 100 100 120 100 {}
T {vmid} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vreflo dir=out}
L 4 100 120 120 120 {}
T {vreflo} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=vrefhi dir=out}
L 4 100 140 120 140 {}
T {vrefhi} 95 134 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
L 4 -120 40 -100 40 {}
T {vss} -95 34 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
