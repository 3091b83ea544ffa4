v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {donar_lpf.sch  second-order loop filter} -300 -300 0 0 0.6 0.6 {}
T {13.5 kOhm zero resistor,
body on vss; no drawn C2,
the blocks on vctrl give
about 0.2 pF of ripple pole} 320 -80 0 0 0.2 0.2 {}
T {C1 slice 1 of 5: 8.9 pF
in all, R C1 near 123 ns
so a relock a code off
settles in time,
m3 plate on vss} 580 240 0 0 0.2 0.2 {}
T {C1 slice 2 of 5,
30 um unit limit,
m3 plate on vss} 760 240 0 0 0.2 0.2 {}
T {C1 slice 3 of 5,
30 um unit limit,
m3 plate on vss} 940 240 0 0 0.2 0.2 {}
T {C1 slice 4 of 5,
30 um unit limit,
m3 plate on vss} 1120 240 0 0 0.2 0.2 {}
T {C1 slice 5 of 5,
30 um unit limit,
m3 plate on vss} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 200 0 0 {name=C1a model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 200 0 0 {name=C1b model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 200 0 0 {name=C1c model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C1d model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 200 0 0 {name=C1e model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 1500 100 0 0 {name=p2 lab=c1}
C {iopin.sym} 1500 340 0 0 {name=p3 lab=vss}
N 300 30 300 100 {lab=c1}
N 300 100 560 100 {lab=c1}
N 560 100 560 170 {lab=c1}
N 560 100 740 100 {lab=c1}
N 740 100 740 170 {lab=c1}
N 740 100 920 100 {lab=c1}
N 920 100 920 170 {lab=c1}
N 920 100 1100 100 {lab=c1}
N 1100 100 1100 170 {lab=c1}
N 1100 100 1280 100 {lab=c1}
N 1280 100 1280 170 {lab=c1}
N 1280 100 1500 100 {lab=c1}
N -300 -100 300 -100 {lab=vctrl}
N 300 -100 300 -30 {lab=vctrl}
N 260 0 280 0 {lab=vss}
N 260 0 260 340 {lab=vss}
N 260 340 560 340 {lab=vss}
N 560 230 560 340 {lab=vss}
N 560 340 740 340 {lab=vss}
N 740 230 740 340 {lab=vss}
N 740 340 920 340 {lab=vss}
N 920 230 920 340 {lab=vss}
N 920 340 1100 340 {lab=vss}
N 1100 230 1100 340 {lab=vss}
N 1100 340 1280 340 {lab=vss}
N 1280 230 1280 340 {lab=vss}
N 1280 340 1500 340 {lab=vss}
