v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {donar_lpf.sch  second-order loop filter} -200 -360 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {10 kOhm zero resistor, body on vss} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1a model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=c1}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=vss}
T {C1 slice 1 of 7 (12.4 pF in all, R C1 near 125 ns so a relock a code off settles in time), m3 plate on vss} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1b model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l6 lab=c1}
C {lab_pin.sym} 800 30 0 1 {name=l7 lab=vss}
T {C1 slice 2 of 7, 30 um unit limit, m3 plate on vss} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1c model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l8 lab=c1}
C {lab_pin.sym} 1200 30 0 1 {name=l9 lab=vss}
T {C1 slice 3 of 7, 30 um unit limit, m3 plate on vss} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1d model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l10 lab=c1}
C {lab_pin.sym} 1600 30 0 1 {name=l11 lab=vss}
T {C1 slice 4 of 7, 30 um unit limit, m3 plate on vss} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1e model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l12 lab=c1}
C {lab_pin.sym} 2000 30 0 1 {name=l13 lab=vss}
T {C1 slice 5 of 7, 30 um unit limit, m3 plate on vss} 2040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1f model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l14 lab=c1}
C {lab_pin.sym} 2400 30 0 1 {name=l15 lab=vss}
T {C1 slice 6 of 7, 30 um unit limit, m3 plate on vss} 2440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1g model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l16 lab=c1}
C {lab_pin.sym} 2800 30 0 1 {name=l17 lab=vss}
T {C1 slice 7 of 7, 30 um unit limit, m3 plate on vss} 2840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C2 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l22 lab=vctrl}
C {lab_pin.sym} 800 330 0 1 {name=l23 lab=vss}
T {0.43 pF ripple pole, C1 / 29 keeps the margin at the slow end, m3 plate on vss} 840 230 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=c1}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
