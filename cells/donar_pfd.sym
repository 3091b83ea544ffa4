v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 100 100 100 {}
L 4 -100 -80 -100 100 {}
L 4 100 -80 100 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ref dir=in}
L 4 -120 -60 -100 -60 {}
T {ref} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=fb dir=in}
L 4 -120 -20 -100 -20 {}
T {fb} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=clr dir=in}
L 4 -120 20 -100 20 {}
T {clr} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=up dir=out}
L 4 100 -60 120 -60 {}
T {up} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=upb dir=out}
L 4 100 -20 120 -20 {}
T {upb} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=dn dir=out}
L 4 100 20 120 20 {}
T {dn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=dnb dir=out}
L 4 100 60 120 60 {}
T {dnb} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=perr dir=out}
L 4 100 100 120 100 {}
T {perr} 95 94 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -75 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -95 -100 0 0 0.2 0.2 {}
