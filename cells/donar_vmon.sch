v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {donar_vmon.sch  vctrl window comparators} -200 -520 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {20 uA diode, long L for 1:5 mirror} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 0 {name=MTH L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l5 lab=tailh}
C {lab_pin.sym} 340 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 380 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 -300 0 1 {name=l8 lab=vss}
T {1/5 of MB, 4 uA tail} 400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MSH L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=l9 lab=gainh}
C {lab_pin.sym} 700 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 -300 0 1 {name=l12 lab=vss}
T {4 uA second-stage sink} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -300 0 0 {name=MBP L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 1060 -300 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1100 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 -300 0 1 {name=l16 lab=vss}
T {4 uA into PMOS mirror} 1120 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1420 -300 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1460 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 -300 0 1 {name=l20 lab=vdd}
T {PMOS diode, 4 uA} 1480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MTL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l21 lab=taill}
C {lab_pin.sym} 1780 -300 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1820 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=l24 lab=vdd}
T {4 uA tail} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l25 lab=gainl}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=vdd}
T {4 uA second-stage source} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1H L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l29 lab=mirh}
C {lab_pin.sym} 340 0 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 380 30 0 1 {name=l31 lab=tailh}
C {lab_pin.sym} 380 0 0 1 {name=l32 lab=vss}
T {NMOS pair at 1.2 V, L 0.5 for offset} 400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2H L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l33 lab=outh}
C {lab_pin.sym} 700 0 0 0 {name=l34 lab=vrefhi}
C {lab_pin.sym} 740 30 0 1 {name=l35 lab=tailh}
C {lab_pin.sym} 740 0 0 1 {name=l36 lab=vss}
T {NMOS pair at 1.2 V, L 0.5 for offset} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M3H L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l37 lab=mirh}
C {lab_pin.sym} 1060 0 0 0 {name=l38 lab=mirh}
C {lab_pin.sym} 1100 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l40 lab=vdd}
T {mirror load} 1120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M4H L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l41 lab=outh}
C {lab_pin.sym} 1420 0 0 0 {name=l42 lab=mirh}
C {lab_pin.sym} 1460 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l44 lab=vdd}
T {mirror load} 1480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M5H L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l45 lab=gainh}
C {lab_pin.sym} 1780 0 0 0 {name=l46 lab=outh}
C {lab_pin.sym} 1820 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l48 lab=vdd}
T {2x M4H for zero offset at 4 uA} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6H L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=vhi}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=gainh}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=vss}
T {output inverter} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 300 0 0 {name=M7H L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l53 lab=vhi}
C {lab_pin.sym} 340 300 0 0 {name=l54 lab=gainh}
C {lab_pin.sym} 380 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 380 300 0 1 {name=l56 lab=vdd}
T {output inverter} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=M1L L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l57 lab=mirl}
C {lab_pin.sym} 700 300 0 0 {name=l58 lab=vreflo}
C {lab_pin.sym} 740 270 0 1 {name=l59 lab=taill}
C {lab_pin.sym} 740 300 0 1 {name=l60 lab=vdd}
T {LVT PMOS pair at 0.6 V, L 0.5 for offset} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 300 0 0 {name=M2L L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l61 lab=outl}
C {lab_pin.sym} 1060 300 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 1100 270 0 1 {name=l63 lab=taill}
C {lab_pin.sym} 1100 300 0 1 {name=l64 lab=vdd}
T {LVT PMOS pair at 0.6 V, L 0.5 for offset} 1120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=M3L L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l65 lab=mirl}
C {lab_pin.sym} 1420 300 0 0 {name=l66 lab=mirl}
C {lab_pin.sym} 1460 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1460 300 0 1 {name=l68 lab=vss}
T {mirror load} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M4L L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l69 lab=outl}
C {lab_pin.sym} 1780 300 0 0 {name=l70 lab=mirl}
C {lab_pin.sym} 1820 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l72 lab=vss}
T {mirror load} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5L L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=gainl}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=outl}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {2x M4L for zero offset at 4 uA} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M6L L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l77 lab=vlo}
C {lab_pin.sym} 340 600 0 0 {name=l78 lab=gainl}
C {lab_pin.sym} 380 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l80 lab=vss}
T {output inverter} 400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M7L L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l81 lab=vlo}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=gainl}
C {lab_pin.sym} 740 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l84 lab=vdd}
T {output inverter} 760 540 0 0 0.2 0.2 {}
C {capa.sym} 1080 600 0 0 {name=CWH m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 570 0 1 {name=l85 lab=outh}
C {lab_pin.sym} 1080 630 0 1 {name=l86 lab=vss}
T {estimated wire load} 1120 540 0 0 0.2 0.2 {}
C {capa.sym} 1440 600 0 0 {name=CWL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 570 0 1 {name=l87 lab=outl}
C {lab_pin.sym} 1440 630 0 1 {name=l88 lab=vss}
T {estimated wire load} 1480 540 0 0 0.2 0.2 {}
C {capa.sym} 1800 600 0 0 {name=CWGH m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 570 0 1 {name=l89 lab=gainh}
C {lab_pin.sym} 1800 630 0 1 {name=l90 lab=vss}
T {estimated wire load} 1840 540 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CWGL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=l91 lab=gainl}
C {lab_pin.sym} 0 930 0 1 {name=l92 lab=vss}
T {estimated wire load} 40 840 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=vreflo}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vrefhi}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=ibias}
C {opin.sym} -300 -320 0 0 {name=p5 lab=vlo}
C {opin.sym} -300 -300 0 0 {name=p6 lab=vhi}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=vss}
