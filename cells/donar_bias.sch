v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {donar_bias.sch  self-biased current reference and ladder} -400 -240 0 0 0.6 0.6 {}
T {enable} -250 -60 0 0 0.4 0.4 {}
T {beta multiplier} 300 -60 0 0 0.4 0.4 {}
T {cascode gate} 1240 -60 0 0 0.4 0.4 {}
T {start-up} 1640 -60 0 0 0.4 0.4 {}
T {outputs} 2300 -60 0 0 0.4 0.4 {}
T {reference ladder} 300 1130 0 0 0.4 0.4 {}
T {vmid divider} 900 1130 0 0 0.4 0.4 {}
T {vmid buffer} 300 2330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 160 0 1 {name=MP1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {VSG near 1.15 V at 20 uA,
L=1 for matching} 370 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 160 0 0 {name=MP2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MP1, 1:1 mirror} 610 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 360 0 1 {name=MP1C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode holds MP1 VSD
equal to outputs} 370 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 360 0 0 {name=MP2C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, diode taken below
it} 610 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 760 0 1 {name=MN1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Vov near 0.2 V, L=2
for low lambda} 370 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 760 0 0 {name=MN2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K = 4 against MN1} 610 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R1 W=1 L=11.95 model=res_high_po spiceprefix=X mult=1}
T {I R = 85 mV sets 20 uA at tt} 710 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 1/16 of MP1 at half
current: 0.3 V across MP1} 1330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of MN1, 10 uA} 1330 650 0 0 0.2 0.2 {}
C {capa.sym} 1460 620 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {estimated wire
load, vbpc
rail to five
outputs} 1475 660 0 0 0.2 0.2 {}
C {capa.sym} 1560 620 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {estimated wire
load, vbp rail
to five
outputs} 1575 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 160 0 0 {name=MO0 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of MP2, 20 uA} 2370 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 360 0 0 {name=MOC0 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, flat to 1.2 V out
at ss_hot} 2370 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 160 0 0 {name=MO1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of MP2, 20 uA} 2630 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 360 0 0 {name=MOC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, flat to 1.2 V out
at ss_hot} 2630 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 160 0 0 {name=MO2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of MP2, 20 uA} 2890 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 360 0 0 {name=MOC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, flat to 1.2 V out
at ss_hot} 2890 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 160 0 0 {name=MO3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of MP2, 20 uA} 3150 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 360 0 0 {name=MOC3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, flat to 1.2 V out
at ss_hot} 3150 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 160 0 0 {name=MO4 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of MP2, 20 uA} 3410 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 360 0 0 {name=MOC4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, flat to 1.2 V out
at ss_hot} 3410 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 30 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off: mirror gates to vdd} 910 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 160 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off: cascode gates to vdd} 1090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 760 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off: core diode to vss} 910 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 160 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long: under 1 uA once
running} 1690 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 760 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong: st below 20 mV
once running} 1690 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 760 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off: start-up idle} 1850 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 760 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {kicks the mirror gate
low} 2010 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 760 0 0 {name=MS1B L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens the cascodes at
start} 2210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1260 0 0 {name=ML1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Ron near ML2 so the taps stay
centred} 230 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1380 0 0 {name=RL0 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {six equal segments, 5 uA} 330 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1500 0 0 {name=RL1 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 330 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1620 0 0 {name=RL2 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 330 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1740 0 0 {name=RL3 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 330 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1860 0 0 {name=RL4 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 330 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1980 0 0 {name=RL5 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 330 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=ML2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {always on, matches ML1 Ron, taps
to vss when off} 230 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1260 0 1 {name=MB1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as ML1, so both
strings divide alike} 910 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1380 0 1 {name=RB0 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {copy of RL0 to RL5, 5 uA:
the window taps stay off tap} 1010 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1500 0 1 {name=RB1 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 1010 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1620 0 1 {name=RB2 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 1010 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1740 0 1 {name=RB3 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 1010 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1860 0 1 {name=RB4 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 1010 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1980 0 1 {name=RB5 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
T {equal segment} 1010 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 1 {name=MB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as ML2, tap to
vss when off} 1010 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3100 0 0 {name=MVN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 uA, a quarter of MN1} 430 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2500 0 0 {name=MVP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt diode near weak
inversion, so the tail
needs under 0.2 V} 130 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=MVU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off: tail bias
to vdd} 440 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2420 0 0 {name=MVT L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 MVP, 17 uA, lvt for
headroom over the pair} 1140 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2620 0 0 {name=MV1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pair 40/1 for low
flicker, body on the tail} 950 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 2620 0 1 {name=MV2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MV1} 1380 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 3000 0 1 {name=MV4 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {VGS near MVO's, so the
first stage balances
at vmid} 960 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3000 0 0 {name=MV3 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {mirror diode,
matches MV4} 1340 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2420 0 0 {name=MVS L=1 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 MP2, 83 uA source} 2240 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 3000 0 0 {name=MVO L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 64/0.15 near weak
inversion: most gm for
its 83 uA, sets the
kick area} 2240 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2760 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.3 pF Miller: over 60 deg
margin from 171 fF to
1 pF on vmid} 1700 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 2700 0 0 {name=CT1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {0.17 pF keeps the tap's
former RC: noise band
and start-up} 480 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3100 0 0 {name=MVG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off: output gate to vss} 1620 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3100 0 0 {name=MVD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off: vmid to vss} 2530 3140 0 0 0.2 0.2 {}
N 20 160 20 130 {lab=vdd}
N 20 130 20 0 {lab=vdd}
N 20 760 20 790 {lab=vss}
N 20 790 20 1000 {lab=vss}
N -20 160 -40 160 {lab=en}
N -40 160 -40 460 {lab=en}
N -40 460 -40 760 {lab=en}
N -40 760 -20 760 {lab=en}
N -400 460 -40 460 {lab=en}
N -40 160 -40 40 {lab=en}
N 20 190 20 460 {lab=enb}
N 20 460 20 730 {lab=enb}
N 20 460 100 460 {lab=enb}
N 100 460 100 80 {lab=enb}
N 100 460 100 960 {lab=enb}
N 320 160 320 130 {lab=vdd}
N 320 130 320 0 {lab=vdd}
N 600 160 600 130 {lab=vdd}
N 600 130 600 0 {lab=vdd}
N 320 760 320 790 {lab=vss}
N 320 790 320 1000 {lab=vss}
N 320 360 260 360 {lab=vdd}
N 600 360 660 360 {lab=vdd}
N 600 760 660 760 {lab=vss}
N 320 190 320 260 {lab=c1}
N 600 190 600 260 {lab=c2}
N 360 160 460 160 {lab=vbp}
N 460 160 560 160 {lab=vbp}
N 460 160 460 110 {lab=vbp}
N 360 360 460 360 {lab=vbpc}
N 460 360 560 360 {lab=vbpc}
N 460 360 460 270 {lab=vbpc}
N 320 390 320 710 {lab=vbn}
N 320 710 320 730 {lab=vbn}
N 320 710 400 710 {lab=vbn}
N 400 710 400 760 {lab=vbn}
N 360 760 400 760 {lab=vbn}
N 400 760 480 760 {lab=vbn}
N 480 760 560 760 {lab=vbn}
N 480 760 480 840 {lab=vbn}
N 600 390 600 560 {lab=vbp}
N 600 560 600 730 {lab=vbp}
N 600 560 780 560 {lab=vbp}
N 780 560 780 220 {lab=vbp}
N 780 220 780 110 {lab=vbp}
N 600 790 600 830 {lab=ns}
N 600 930 600 1000 {lab=vss}
N 580 900 560 900 {lab=vss}
N 560 900 560 1000 {lab=vss}
N 900 160 900 130 {lab=vdd}
N 900 130 900 0 {lab=vdd}
N 1080 160 1080 130 {lab=vdd}
N 1080 130 1080 0 {lab=vdd}
N 900 760 900 790 {lab=vss}
N 900 790 900 1000 {lab=vss}
N 860 160 840 160 {lab=en}
N 840 160 840 40 {lab=en}
N 1040 160 1020 160 {lab=en}
N 1020 160 1020 40 {lab=en}
N 860 760 840 760 {lab=enb}
N 840 760 840 960 {lab=enb}
N 900 190 900 220 {lab=vbp}
N 900 220 780 220 {lab=vbp}
N 1080 190 1080 270 {lab=vbpc}
N 900 730 900 710 {lab=vbn}
N 900 710 820 710 {lab=vbn}
N 820 710 820 840 {lab=vbn}
N 1320 160 1320 130 {lab=vdd}
N 1320 130 1320 0 {lab=vdd}
N 1320 760 1320 790 {lab=vss}
N 1320 790 1320 1000 {lab=vss}
N 1320 190 1320 270 {lab=vbpc}
N 1320 270 1320 500 {lab=vbpc}
N 1320 500 1320 730 {lab=vbpc}
N 1280 160 1260 160 {lab=vbpc}
N 1260 160 1260 230 {lab=vbpc}
N 1260 230 1320 230 {lab=vbpc}
N 1280 760 1260 760 {lab=vbn}
N 1260 760 1260 840 {lab=vbn}
N 1320 500 1460 500 {lab=vbpc}
N 1460 500 1460 590 {lab=vbpc}
N 1460 650 1460 1000 {lab=vss}
N 1560 590 1560 110 {lab=vbp}
N 1560 650 1560 1000 {lab=vss}
N 1680 160 1680 130 {lab=vdd}
N 1680 130 1680 0 {lab=vdd}
N 1680 760 1680 790 {lab=vss}
N 1680 790 1680 1000 {lab=vss}
N 1840 760 1840 790 {lab=vss}
N 1840 790 1840 1000 {lab=vss}
N 2000 760 2000 790 {lab=vss}
N 2000 790 2000 1000 {lab=vss}
N 2200 760 2200 790 {lab=vss}
N 2200 790 2200 1000 {lab=vss}
N 1640 160 1620 160 {lab=enb}
N 1620 160 1620 80 {lab=enb}
N 1640 760 1620 760 {lab=vbn}
N 1620 760 1620 840 {lab=vbn}
N 1800 760 1780 760 {lab=enb}
N 1780 760 1780 960 {lab=enb}
N 1680 190 1680 600 {lab=st}
N 1680 600 1680 730 {lab=st}
N 1840 730 1840 600 {lab=st}
N 1680 600 1840 600 {lab=st}
N 1840 600 1940 600 {lab=st}
N 1940 600 2040 600 {lab=st}
N 1940 600 1940 760 {lab=st}
N 1940 760 1960 760 {lab=st}
N 2140 600 2140 760 {lab=st}
N 2140 760 2160 760 {lab=st}
N 2000 730 2000 110 {lab=vbp}
N 2200 730 2200 270 {lab=vbpc}
N 2360 160 2360 130 {lab=vdd}
N 2360 130 2360 0 {lab=vdd}
N 2360 360 2420 360 {lab=vdd}
N 2320 160 2300 160 {lab=vbp}
N 2300 160 2300 110 {lab=vbp}
N 2320 360 2300 360 {lab=vbpc}
N 2300 360 2300 270 {lab=vbpc}
N 2360 190 2360 260 {lab=co0}
N 2360 390 2360 640 {lab=ibosc}
N 2360 640 3700 640 {lab=ibosc}
N 2620 160 2620 130 {lab=vdd}
N 2620 130 2620 0 {lab=vdd}
N 2620 360 2680 360 {lab=vdd}
N 2580 160 2560 160 {lab=vbp}
N 2560 160 2560 110 {lab=vbp}
N 2580 360 2560 360 {lab=vbpc}
N 2560 360 2560 270 {lab=vbpc}
N 2620 190 2620 260 {lab=co1}
N 2620 390 2620 600 {lab=ibbuf1}
N 2620 600 3700 600 {lab=ibbuf1}
N 2880 160 2880 130 {lab=vdd}
N 2880 130 2880 0 {lab=vdd}
N 2880 360 2940 360 {lab=vdd}
N 2840 160 2820 160 {lab=vbp}
N 2820 160 2820 110 {lab=vbp}
N 2840 360 2820 360 {lab=vbpc}
N 2820 360 2820 270 {lab=vbpc}
N 2880 190 2880 260 {lab=co2}
N 2880 390 2880 560 {lab=ibbuf2}
N 2880 560 3700 560 {lab=ibbuf2}
N 3140 160 3140 130 {lab=vdd}
N 3140 130 3140 0 {lab=vdd}
N 3140 360 3200 360 {lab=vdd}
N 3100 160 3080 160 {lab=vbp}
N 3080 160 3080 110 {lab=vbp}
N 3100 360 3080 360 {lab=vbpc}
N 3080 360 3080 270 {lab=vbpc}
N 3140 190 3140 260 {lab=co3}
N 3140 390 3140 520 {lab=ibcp}
N 3140 520 3700 520 {lab=ibcp}
N 3400 160 3400 130 {lab=vdd}
N 3400 130 3400 0 {lab=vdd}
N 3400 360 3460 360 {lab=vdd}
N 3360 160 3340 160 {lab=vbp}
N 3340 160 3340 110 {lab=vbp}
N 3360 360 3340 360 {lab=vbpc}
N 3340 360 3340 270 {lab=vbpc}
N 3400 190 3400 260 {lab=co4}
N 3400 390 3400 480 {lab=ibvmon}
N 3400 480 3700 480 {lab=ibvmon}
N -40 40 840 40 {lab=en}
N 840 40 1020 40 {lab=en}
N 100 80 860 80 {lab=enb}
N 100 960 160 960 {lab=enb}
N 160 960 840 960 {lab=enb}
N 840 960 1780 960 {lab=enb}
N 460 110 780 110 {lab=vbp}
N 780 110 1170 110 {lab=vbp}
N 1560 110 2000 110 {lab=vbp}
N 2000 110 2300 110 {lab=vbp}
N 2300 110 2560 110 {lab=vbp}
N 2560 110 2820 110 {lab=vbp}
N 2820 110 3080 110 {lab=vbp}
N 3080 110 3340 110 {lab=vbp}
N 460 270 1080 270 {lab=vbpc}
N 1080 270 1320 270 {lab=vbpc}
N 1320 270 1760 270 {lab=vbpc}
N 2200 270 2300 270 {lab=vbpc}
N 2300 270 2560 270 {lab=vbpc}
N 2560 270 2820 270 {lab=vbpc}
N 2820 270 3080 270 {lab=vbpc}
N 3080 270 3340 270 {lab=vbpc}
N 480 840 820 840 {lab=vbn}
N 820 840 1040 840 {lab=vbn}
N 1260 840 1620 840 {lab=vbn}
N 220 1260 220 1230 {lab=vdd}
N 220 1230 220 1100 {lab=vdd}
N 180 1260 160 1260 {lab=enb}
N 160 1260 160 960 {lab=enb}
N 220 1290 220 1320 {lab=lt}
N 200 1380 60 1380 {lab=vss}
N 220 1410 220 1440 {lab=l5}
N 200 1500 60 1500 {lab=vss}
N 220 1560 3700 1560 {lab=vrefhi}
N 220 1530 220 1590 {lab=vrefhi}
N 200 1620 60 1620 {lab=vss}
N 220 1650 220 1710 {lab=l3}
N 200 1740 60 1740 {lab=vss}
N 220 1800 3700 1800 {lab=vreflo}
N 220 1770 220 1830 {lab=vreflo}
N 200 1860 60 1860 {lab=vss}
N 220 1890 220 1920 {lab=l1}
N 200 1980 60 1980 {lab=vss}
N 60 1380 60 2200 {lab=vss}
N 220 2010 220 2040 {lab=lb}
N 220 2100 220 2130 {lab=vss}
N 220 2130 220 2200 {lab=vss}
N 180 2100 140 2100 {lab=vdd}
N -400 0 -300 0 {lab=vdd}
N -300 0 3600 0 {lab=vdd}
N -300 0 -300 1100 {lab=vdd}
N -300 1100 3600 1100 {lab=vdd}
N -260 1000 3640 1000 {lab=vss}
N 3640 1000 3640 2200 {lab=vss}
N -260 2200 3640 2200 {lab=vss}
N 3640 2200 3700 2200 {lab=vss}
N 860 80 1620 80 {lab=enb}
N 320 260 320 330 {lab=c1}
N 600 260 600 330 {lab=c2}
N 1170 110 1560 110 {lab=vbp}
N 1760 270 2200 270 {lab=vbpc}
N 1040 840 1260 840 {lab=vbn}
N 600 830 600 870 {lab=ns}
N 2040 600 2140 600 {lab=st}
N 2360 260 2360 330 {lab=co0}
N 2620 260 2620 330 {lab=co1}
N 2880 260 2880 330 {lab=co2}
N 3140 260 3140 330 {lab=co3}
N 3400 260 3400 330 {lab=co4}
N 220 1320 220 1350 {lab=lt}
N 220 1440 220 1470 {lab=l5}
N 220 1920 220 1950 {lab=l1}
N 220 2040 220 2070 {lab=lb}
N -300 1100 -300 2300 {lab=vdd}
N -300 2300 3600 2300 {lab=vdd}
N 3640 2200 3640 3300 {lab=vss}
N -260 3300 3640 3300 {lab=vss}
N 420 2470 420 2300 {lab=vdd}
N 420 2530 420 2560 {lab=tailbias}
N 420 2560 420 3070 {lab=tailbias}
N 380 2500 360 2500 {lab=tailbias}
N 360 2500 360 2560 {lab=tailbias}
N 360 2560 420 2560 {lab=tailbias}
N 420 2560 620 2560 {lab=tailbias}
N 620 2530 620 2560 {lab=tailbias}
N 620 2560 800 2560 {lab=tailbias}
N 800 2560 800 2420 {lab=tailbias}
N 800 2420 1080 2420 {lab=tailbias}
N 420 2500 480 2500 {lab=vdd}
N 420 3130 420 3300 {lab=vss}
N 420 3100 480 3100 {lab=vss}
N 340 3100 380 3100 {lab=vbn}
N 620 2470 620 2300 {lab=vdd}
N 620 2500 660 2500 {lab=vdd}
N 540 2500 580 2500 {lab=en}
N 1120 2390 1120 2300 {lab=vdd}
N 1120 2420 1180 2420 {lab=vdd}
N 1120 2450 1120 2560 {lab=tail}
N 920 2560 1120 2560 {lab=tail}
N 1120 2560 1320 2560 {lab=tail}
N 920 2590 920 2560 {lab=tail}
N 1320 2590 1320 2560 {lab=tail}
N 920 2620 960 2620 {lab=tail}
N 960 2620 960 2560 {lab=tail}
N 1320 2620 1280 2620 {lab=tail}
N 1280 2620 1280 2560 {lab=tail}
N 820 1260 820 1230 {lab=vdd}
N 820 1230 820 1100 {lab=vdd}
N 860 1260 880 1260 {lab=enb}
N 880 1260 880 960 {lab=enb}
N 820 1290 820 1320 {lab=mt}
N 820 1320 820 1350 {lab=mt}
N 820 1410 820 1470 {lab=m5}
N 820 1530 820 1590 {lab=m4}
N 820 1650 820 1680 {lab=tap}
N 820 1680 820 1710 {lab=tap}
N 820 1680 700 1680 {lab=tap}
N 820 1770 820 1830 {lab=m2}
N 820 1890 820 1950 {lab=m1}
N 820 2010 820 2070 {lab=mb}
N 820 2100 820 2130 {lab=vss}
N 820 2130 820 2200 {lab=vss}
N 860 2100 900 2100 {lab=vdd}
N 980 1380 980 2200 {lab=vss}
N 840 1380 980 1380 {lab=vss}
N 840 1500 980 1500 {lab=vss}
N 840 1620 980 1620 {lab=vss}
N 840 1740 980 1740 {lab=vss}
N 840 1860 980 1860 {lab=vss}
N 840 1980 980 1980 {lab=vss}
N 700 1680 700 2620 {lab=tap}
N 700 2620 760 2620 {lab=tap}
N 760 2620 880 2620 {lab=tap}
N 760 2620 760 2670 {lab=tap}
N 760 2730 760 3300 {lab=vss}
N 920 2650 920 2900 {lab=drive}
N 920 2900 920 2970 {lab=drive}
N 1320 2650 1320 2940 {lab=mirror}
N 1320 2940 1320 2970 {lab=mirror}
N 1320 2940 1200 2940 {lab=mirror}
N 1200 2940 1200 3000 {lab=mirror}
N 960 3000 1200 3000 {lab=mirror}
N 1200 3000 1280 3000 {lab=mirror}
N 920 3000 860 3000 {lab=vss}
N 1320 3000 1380 3000 {lab=vss}
N 920 3030 920 3300 {lab=vss}
N 1320 3030 1320 3300 {lab=vss}
N 920 2900 1820 2900 {lab=drive}
N 1820 2900 2000 2900 {lab=drive}
N 2000 2900 2100 2900 {lab=drive}
N 2100 2900 2100 3000 {lab=drive}
N 2100 3000 2180 3000 {lab=drive}
N 2000 2790 2000 2900 {lab=drive}
N 1820 3070 1820 2900 {lab=drive}
N 1740 3100 1780 3100 {lab=enb}
N 1820 3100 1860 3100 {lab=vss}
N 1820 3130 1820 3300 {lab=vss}
N 2220 2390 2220 2300 {lab=vdd}
N 2220 2420 2280 2420 {lab=vdd}
N 2140 2420 2180 2420 {lab=vbp}
N 2220 2450 2220 2620 {lab=vmid}
N 2220 2620 2220 2700 {lab=vmid}
N 2220 2700 2220 2970 {lab=vmid}
N 2220 3000 2280 3000 {lab=vss}
N 2220 3030 2220 3300 {lab=vss}
N 1360 2620 2220 2620 {lab=vmid}
N 2000 2700 2220 2700 {lab=vmid}
N 2000 2700 2000 2730 {lab=vmid}
N 2220 2700 2520 2700 {lab=vmid}
N 2520 2700 3700 2700 {lab=vmid}
N 2520 3070 2520 2700 {lab=vmid}
N 2440 3100 2480 3100 {lab=enb}
N 2520 3100 2580 3100 {lab=vss}
N 2520 3130 2520 3300 {lab=vss}
C {lab_pin.sym} 260 360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 360 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 760 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 360 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 360 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 360 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 360 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 360 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2100 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 860 80 0 1 {name=l10 sig_type=std_logic lab=enb}
C {lab_wire.sym} 320 260 0 0 {name=l11 sig_type=std_logic lab=c1}
C {lab_wire.sym} 600 260 0 0 {name=l12 sig_type=std_logic lab=c2}
C {lab_wire.sym} 1170 110 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1760 270 0 1 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 1040 840 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 600 830 0 0 {name=l16 sig_type=std_logic lab=ns}
C {lab_wire.sym} 2040 600 0 1 {name=l17 sig_type=std_logic lab=st}
C {lab_wire.sym} 2360 260 0 0 {name=l18 sig_type=std_logic lab=co0}
C {lab_wire.sym} 2620 260 0 0 {name=l19 sig_type=std_logic lab=co1}
C {lab_wire.sym} 2880 260 0 0 {name=l20 sig_type=std_logic lab=co2}
C {lab_wire.sym} 3140 260 0 0 {name=l21 sig_type=std_logic lab=co3}
C {lab_wire.sym} 3400 260 0 0 {name=l22 sig_type=std_logic lab=co4}
C {lab_wire.sym} 220 1320 0 0 {name=l23 sig_type=std_logic lab=lt}
C {lab_wire.sym} 220 1440 0 0 {name=l24 sig_type=std_logic lab=l5}
C {lab_wire.sym} 220 1920 0 0 {name=l25 sig_type=std_logic lab=l1}
C {lab_wire.sym} 220 2040 0 0 {name=l26 sig_type=std_logic lab=lb}
C {lab_pin.sym} 480 2500 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 3100 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 2500 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2500 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 2420 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3000 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 3000 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 3100 0 0 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1860 3100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2420 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 2420 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 3000 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 3100 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2580 3100 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 1680 0 0 {name=l42 sig_type=std_logic lab=tap}
C {lab_wire.sym} 220 1680 0 0 {name=l47 sig_type=std_logic lab=l3}
C {lab_wire.sym} 620 2560 0 1 {name=l43 sig_type=std_logic lab=tailbias}
C {lab_wire.sym} 1120 2500 0 0 {name=l44 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1500 2900 0 0 {name=l45 sig_type=std_logic lab=drive}
C {lab_wire.sym} 1320 2800 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 820 1320 0 0 {name=l48 sig_type=std_logic lab=mt}
C {lab_wire.sym} 820 1440 0 0 {name=l49 sig_type=std_logic lab=m5}
C {lab_wire.sym} 820 1540 0 0 {name=l50 sig_type=std_logic lab=m4}
C {lab_wire.sym} 820 1780 0 0 {name=l51 sig_type=std_logic lab=m2}
C {lab_wire.sym} 820 1920 0 0 {name=l52 sig_type=std_logic lab=m1}
C {lab_wire.sym} 820 2040 0 0 {name=l53 sig_type=std_logic lab=mb}
C {lab_pin.sym} 900 2100 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 460 0 0 {name=p1 lab=en}
C {opin.sym} 3700 640 0 0 {name=p2 lab=ibosc}
C {opin.sym} 3700 600 0 0 {name=p3 lab=ibbuf1}
C {opin.sym} 3700 560 0 0 {name=p4 lab=ibbuf2}
C {opin.sym} 3700 520 0 0 {name=p5 lab=ibcp}
C {opin.sym} 3700 480 0 0 {name=p6 lab=ibvmon}
C {opin.sym} 3700 2700 0 0 {name=p7 lab=vmid}
C {opin.sym} 3700 1800 0 0 {name=p8 lab=vreflo}
C {opin.sym} 3700 1560 0 0 {name=p9 lab=vrefhi}
C {iopin.sym} -400 0 0 0 {name=p10 lab=vdd}
C {iopin.sym} 3700 2200 0 0 {name=p11 lab=vss}
