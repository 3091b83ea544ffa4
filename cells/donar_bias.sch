v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {donar_bias.sch  self-biased current reference and ladder} -300 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=en}
C {opin.sym} -400 -780 0 0 {name=p2 lab=ibosc}
C {opin.sym} -400 -760 0 0 {name=p3 lab=ibbuf1}
C {opin.sym} -400 -740 0 0 {name=p4 lab=ibbuf2}
C {opin.sym} -400 -720 0 0 {name=p5 lab=ibcp}
C {opin.sym} -400 -700 0 0 {name=p6 lab=ibvmon}
C {opin.sym} -400 -680 0 0 {name=p7 lab=vmid}
C {opin.sym} -400 -660 0 0 {name=p8 lab=vreflo}
C {opin.sym} -400 -640 0 0 {name=p9 lab=vrefhi}
C {iopin.sym} -400 -620 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=vss}
T {Beta multiplier core} 0 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=c1}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {VSG near 1.15 V at 20 uA, L=1 for matching} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MP2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l6 lab=c2}
C {lab_pin.sym} 280 -700 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 320 -700 0 1 {name=l8 lab=vdd}
T {same as MP1, 1:1 mirror} 340 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MP1C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 20 -510 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} -20 -540 0 0 {name=l11 lab=vbpc}
C {lab_pin.sym} 20 -540 0 1 {name=l12 lab=vdd}
T {cascode holds MP1 VSD equal to outputs} 40 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=MP2C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 320 -510 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 280 -540 0 0 {name=l15 lab=vbpc}
C {lab_pin.sym} 320 -540 0 1 {name=l16 lab=vdd}
T {cascode, diode taken below it} 340 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MN1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 20 -350 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 -380 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 20 -380 0 1 {name=l20 lab=vss}
T {Vov near 0.2 V, L=2 for low lambda} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MN2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 320 -350 0 1 {name=l22 lab=ns}
C {lab_pin.sym} 280 -380 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 320 -380 0 1 {name=l24 lab=vss}
T {K = 4 against MN1} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -240 0 0 {name=R1 W=1 L=11.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -270 0 1 {name=l25 lab=ns}
C {lab_pin.sym} 320 -210 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 300 -240 0 0 {name=l27 lab=vss}
T {I R = 85 mV sets 20 uA at tt} 340 -300 0 0 0.2 0.2 {}
T {Cascode gate} 700 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 720 -670 0 1 {name=l29 lab=vbpc}
C {lab_pin.sym} 680 -700 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 720 -700 0 1 {name=l31 lab=vdd}
T {W/L 1/16 of MP1 at half current: 0.3 V across MP1} 740 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=l32 lab=vbpc}
C {lab_pin.sym} 720 -350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 680 -380 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 720 -380 0 1 {name=l35 lab=vss}
T {half of MN1, 10 uA} 740 -440 0 0 0.2 0.2 {}
C {capa.sym} 800 -540 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -570 0 1 {name=l36 lab=vbpc}
C {lab_pin.sym} 800 -510 0 1 {name=l37 lab=vss}
T {estimated wire load, vbpc rail to five outputs} 820 -600 0 0 0.2 0.2 {}
C {capa.sym} 900 -540 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -570 0 1 {name=l38 lab=vbp}
C {lab_pin.sym} 900 -510 0 1 {name=l39 lab=vss}
T {estimated wire load, vbp rail to five outputs} 920 -600 0 0 0.2 0.2 {}
T {Output mirrors} 1200 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MO0 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=l41 lab=co0}
C {lab_pin.sym} 1180 -700 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1220 -700 0 1 {name=l43 lab=vdd}
T {copy of MP2, 20 uA} 1240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -540 0 0 {name=MOC0 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l44 lab=co0}
C {lab_pin.sym} 1220 -510 0 1 {name=l45 lab=ibosc}
C {lab_pin.sym} 1180 -540 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1220 -540 0 1 {name=l47 lab=vdd}
T {cascode, flat to 1.2 V out at ss_hot} 1240 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MO1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1520 -670 0 1 {name=l49 lab=co1}
C {lab_pin.sym} 1480 -700 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1520 -700 0 1 {name=l51 lab=vdd}
T {copy of MP2, 20 uA} 1540 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -540 0 0 {name=MOC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l52 lab=co1}
C {lab_pin.sym} 1520 -510 0 1 {name=l53 lab=ibbuf1}
C {lab_pin.sym} 1480 -540 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 1520 -540 0 1 {name=l55 lab=vdd}
T {cascode, flat to 1.2 V out at ss_hot} 1540 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MO2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1820 -670 0 1 {name=l57 lab=co2}
C {lab_pin.sym} 1780 -700 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1820 -700 0 1 {name=l59 lab=vdd}
T {copy of MP2, 20 uA} 1840 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -540 0 0 {name=MOC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l60 lab=co2}
C {lab_pin.sym} 1820 -510 0 1 {name=l61 lab=ibbuf2}
C {lab_pin.sym} 1780 -540 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1820 -540 0 1 {name=l63 lab=vdd}
T {cascode, flat to 1.2 V out at ss_hot} 1840 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MO3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2120 -670 0 1 {name=l65 lab=co3}
C {lab_pin.sym} 2080 -700 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 2120 -700 0 1 {name=l67 lab=vdd}
T {copy of MP2, 20 uA} 2140 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -540 0 0 {name=MOC3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l68 lab=co3}
C {lab_pin.sym} 2120 -510 0 1 {name=l69 lab=ibcp}
C {lab_pin.sym} 2080 -540 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 2120 -540 0 1 {name=l71 lab=vdd}
T {cascode, flat to 1.2 V out at ss_hot} 2140 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MO4 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2420 -670 0 1 {name=l73 lab=co4}
C {lab_pin.sym} 2380 -700 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 2420 -700 0 1 {name=l75 lab=vdd}
T {copy of MP2, 20 uA} 2440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -540 0 0 {name=MOC4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l76 lab=co4}
C {lab_pin.sym} 2420 -510 0 1 {name=l77 lab=ibvmon}
C {lab_pin.sym} 2380 -540 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 2420 -540 0 1 {name=l79 lab=vdd}
T {cascode, flat to 1.2 V out at ss_hot} 2440 -600 0 0 0.2 0.2 {}
T {Enable} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l81 lab=enb}
C {lab_pin.sym} -20 80 0 0 {name=l82 lab=en}
C {lab_pin.sym} 20 80 0 1 {name=l83 lab=vdd}
T {minimum inverter} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l84 lab=enb}
C {lab_pin.sym} 20 270 0 1 {name=l85 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l86 lab=en}
C {lab_pin.sym} 20 240 0 1 {name=l87 lab=vss}
T {minimum inverter} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 320 110 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 280 80 0 0 {name=l90 lab=en}
C {lab_pin.sym} 320 80 0 1 {name=l91 lab=vdd}
T {off: mirror gates to vdd} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 580 80 0 0 {name=l94 lab=en}
C {lab_pin.sym} 620 80 0 1 {name=l95 lab=vdd}
T {off: cascode gates to vdd} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l96 lab=vbn}
C {lab_pin.sym} 320 270 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 280 240 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 320 240 0 1 {name=l99 lab=vss}
T {off: core diode to vss} 340 180 0 0 0.2 0.2 {}
T {Start-up} 1000 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l101 lab=st}
C {lab_pin.sym} 980 80 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 1020 80 0 1 {name=l103 lab=vdd}
T {long: under 1 uA once running} 1040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l104 lab=st}
C {lab_pin.sym} 1020 270 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 980 240 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1020 240 0 1 {name=l107 lab=vss}
T {strong: st below 20 mV once running} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l108 lab=st}
C {lab_pin.sym} 1320 270 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1280 240 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 1320 240 0 1 {name=l111 lab=vss}
T {off: start-up idle} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l112 lab=vbp}
C {lab_pin.sym} 1620 270 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1580 240 0 0 {name=l114 lab=st}
C {lab_pin.sym} 1620 240 0 1 {name=l115 lab=vss}
T {kicks the mirror gate low} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 240 0 0 {name=MS1B L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l116 lab=vbpc}
C {lab_pin.sym} 1920 270 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1880 240 0 0 {name=l118 lab=st}
C {lab_pin.sym} 1920 240 0 1 {name=l119 lab=vss}
T {opens the cascodes at start} 1940 180 0 0 0.2 0.2 {}
T {Reference ladder} 2400 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 80 0 0 {name=ML1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 2420 110 0 1 {name=l121 lab=lt}
C {lab_pin.sym} 2380 80 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 2420 80 0 1 {name=l123 lab=vdd}
T {Ron near ML2 so the taps stay centred} 2440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 200 0 0 {name=RL0 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 170 0 1 {name=l124 lab=lt}
C {lab_pin.sym} 2420 230 0 1 {name=l125 lab=l5}
C {lab_pin.sym} 2400 200 0 0 {name=l126 lab=vss}
T {six equal segments, 5 uA} 2440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 300 0 0 {name=RL1 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 270 0 1 {name=l127 lab=l5}
C {lab_pin.sym} 2420 330 0 1 {name=l128 lab=vrefhi}
C {lab_pin.sym} 2400 300 0 0 {name=l129 lab=vss}
T {equal segment} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 400 0 0 {name=RL2 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 370 0 1 {name=l130 lab=vrefhi}
C {lab_pin.sym} 2420 430 0 1 {name=l131 lab=vmid}
C {lab_pin.sym} 2400 400 0 0 {name=l132 lab=vss}
T {equal segment} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 500 0 0 {name=RL3 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 470 0 1 {name=l133 lab=vmid}
C {lab_pin.sym} 2420 530 0 1 {name=l134 lab=vreflo}
C {lab_pin.sym} 2400 500 0 0 {name=l135 lab=vss}
T {equal segment} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 600 0 0 {name=RL4 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 570 0 1 {name=l136 lab=vreflo}
C {lab_pin.sym} 2420 630 0 1 {name=l137 lab=l1}
C {lab_pin.sym} 2400 600 0 0 {name=l138 lab=vss}
T {equal segment} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 700 0 0 {name=RL5 W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 670 0 1 {name=l139 lab=l1}
C {lab_pin.sym} 2420 730 0 1 {name=l140 lab=lb}
C {lab_pin.sym} 2400 700 0 0 {name=l141 lab=vss}
T {equal segment} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 860 0 0 {name=ML2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l142 lab=lb}
C {lab_pin.sym} 2420 890 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2380 860 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 2420 860 0 1 {name=l145 lab=vss}
T {always on, matches ML1 Ron, taps to vss when off} 2440 800 0 0 0.2 0.2 {}
