v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {donar_pfd.sch  tristate detector with phase-error flag} -100 -760 0 0 0.6 0.6 {}
T {Tristate core and reset} -200 -680 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -560 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -580 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 -560 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 -540 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -580 0 1 {name=l4 lab=qup}
T {up state, D tied high} -80 -520 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -420 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -440 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -90 -420 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -90 -400 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 90 -440 0 1 {name=l8 lab=qdn}
T {dn state, D tied high} -80 -380 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 320 -500 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -540 0 0 {name=l9 lab=qup}
C {lab_pin.sym} 240 -500 0 0 {name=l10 lab=qdn}
C {lab_pin.sym} 240 -460 0 0 {name=l11 lab=clr}
C {lab_pin.sym} 400 -500 0 1 {name=l12 lab=rstb}
T {reset when both set or clr; its delay plus reset to Q sets the minimum pulse} 240 -440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 320 -330 0 0 {name=xclrb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 -330 0 0 {name=l13 lab=clr}
C {lab_pin.sym} 360 -330 0 1 {name=l14 lab=clrb}
T {clr inverter for the flag flip-flops} 240 -290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 320 -250 0 0 {name=xrefb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 -250 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 360 -250 0 1 {name=l16 lab=refb}
T {perr transfer clock, ref falling edge} 240 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 320 -170 0 0 {name=xfbload VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 -170 0 0 {name=l17 lab=fb}
C {lab_pin.sym} 360 -170 0 1 {name=l18 lab=fbload}
T {dummy, matches the load of xrefb on fb} 240 -130 0 0 0.2 0.2 {}
T {Phase-error flag} 600 -680 0 0 0.4 0.4 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 700 -560 0 0 {name=xdlyup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 -560 0 0 {name=l19 lab=qup}
C {lab_pin.sym} 740 -560 0 1 {name=l20 lab=qupd}
T {window 120 to 150 ps at tt with the setup of xlate} 620 -520 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 700 -420 0 0 {name=xdlydn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 -420 0 0 {name=l21 lab=qdn}
C {lab_pin.sym} 740 -420 0 1 {name=l22 lab=qdnd}
T {window, same as xdlyup} 620 -380 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 -560 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -580 0 0 {name=l23 lab=qdn}
C {lab_pin.sym} 910 -560 0 0 {name=l24 lab=qupd}
C {lab_pin.sym} 910 -540 0 0 {name=l25 lab=clrb}
C {lab_pin.sym} 1090 -580 0 1 {name=l26 lab=late}
T {fb late: qup still set at qdn rise} 920 -520 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 -420 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -440 0 0 {name=l27 lab=qup}
C {lab_pin.sym} 910 -420 0 0 {name=l28 lab=qdnd}
C {lab_pin.sym} 910 -400 0 0 {name=l29 lab=clrb}
C {lab_pin.sym} 1090 -440 0 1 {name=l30 lab=early}
T {fb early: qdn set at qup rise} 920 -380 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1300 -490 0 0 {name=xerr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 -510 0 0 {name=l31 lab=late}
C {lab_pin.sym} 1240 -470 0 0 {name=l32 lab=early}
C {lab_pin.sym} 1360 -490 0 1 {name=l33 lab=err}
T {either sign of error} 1220 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 -490 0 0 {name=xperr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1510 -510 0 0 {name=l34 lab=refb}
C {lab_pin.sym} 1510 -490 0 0 {name=l35 lab=err}
C {lab_pin.sym} 1510 -470 0 0 {name=l36 lab=clrb}
C {lab_pin.sym} 1690 -510 0 1 {name=l37 lab=perr}
T {holds the flag from ref fall to ref fall} 1520 -450 0 0 0.2 0.2 {}
T {Complementary drive, up and upb} -200 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=Mua L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l39 lab=qup}
C {lab_pin.sym} 20 -90 0 1 {name=l40 lab=qup_inv}
C {lab_pin.sym} 20 -120 0 1 {name=l41 lab=vdd}
T {first stage of the two-inverter path} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mub L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l42 lab=qup_inv}
C {lab_pin.sym} -20 0 0 0 {name=l43 lab=qup}
C {lab_pin.sym} 20 30 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l45 lab=vss}
T {first stage of the two-inverter path} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=Muc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 280 -120 0 0 {name=l47 lab=qup_inv}
C {lab_pin.sym} 320 -90 0 1 {name=l48 lab=up}
C {lab_pin.sym} 320 -120 0 1 {name=l49 lab=vdd}
T {drives the pump gate, 40 ps edge into 15 fF} 340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mud L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l50 lab=up}
C {lab_pin.sym} 280 0 0 0 {name=l51 lab=qup_inv}
C {lab_pin.sym} 320 30 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l53 lab=vss}
T {drives the pump gate, 40 ps edge into 15 fF} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=Mue L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l54 lab=qup}
C {lab_pin.sym} 580 -120 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 -90 0 1 {name=l56 lab=qup_pass}
C {lab_pin.sym} 620 -120 0 1 {name=l57 lab=vdd}
T {pass gate, 2x nmos to match the rising edge} 640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Muf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l58 lab=qup_pass}
C {lab_pin.sym} 580 0 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l60 lab=qup}
C {lab_pin.sym} 620 0 0 1 {name=l61 lab=vss}
T {pass gate, crossing within 6 ps of the inverter} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=Mug L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 880 -120 0 0 {name=l63 lab=qup_pass}
C {lab_pin.sym} 920 -90 0 1 {name=l64 lab=upb}
C {lab_pin.sym} 920 -120 0 1 {name=l65 lab=vdd}
T {same as the true output driver} 940 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Muh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l66 lab=upb}
C {lab_pin.sym} 880 0 0 0 {name=l67 lab=qup_pass}
C {lab_pin.sym} 920 30 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l69 lab=vss}
T {same as the true output driver} 940 30 0 0 0.2 0.2 {}
C {capa.sym} 1200 -60 0 0 {name=Cu1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 -90 0 1 {name=l70 lab=up}
C {lab_pin.sym} 1200 -30 0 1 {name=l71 lab=vss}
T {estimated wire load, 40 um to the pump} 1220 -70 0 0 0.2 0.2 {}
C {capa.sym} 1400 -60 0 0 {name=Cu2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 -90 0 1 {name=l72 lab=upb}
C {lab_pin.sym} 1400 -30 0 1 {name=l73 lab=vss}
T {estimated wire load, 40 um to the pump} 1420 -70 0 0 0.2 0.2 {}
T {Complementary drive, dn and dnb} -200 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=Mda L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l75 lab=qdn}
C {lab_pin.sym} 20 310 0 1 {name=l76 lab=qdn_inv}
C {lab_pin.sym} 20 280 0 1 {name=l77 lab=vdd}
T {first stage of the two-inverter path} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mdb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l78 lab=qdn_inv}
C {lab_pin.sym} -20 400 0 0 {name=l79 lab=qdn}
C {lab_pin.sym} 20 430 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l81 lab=vss}
T {first stage of the two-inverter path} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=Mdc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l83 lab=qdn_inv}
C {lab_pin.sym} 320 310 0 1 {name=l84 lab=dn}
C {lab_pin.sym} 320 280 0 1 {name=l85 lab=vdd}
T {drives the pump gate, 40 ps edge into 15 fF} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mdd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l86 lab=dn}
C {lab_pin.sym} 280 400 0 0 {name=l87 lab=qdn_inv}
C {lab_pin.sym} 320 430 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l89 lab=vss}
T {drives the pump gate, 40 ps edge into 15 fF} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 280 0 0 {name=Mde L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l90 lab=qdn}
C {lab_pin.sym} 580 280 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 310 0 1 {name=l92 lab=qdn_pass}
C {lab_pin.sym} 620 280 0 1 {name=l93 lab=vdd}
T {pass gate, 2x nmos to match the rising edge} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mdf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l94 lab=qdn_pass}
C {lab_pin.sym} 580 400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l96 lab=qdn}
C {lab_pin.sym} 620 400 0 1 {name=l97 lab=vss}
T {pass gate, crossing within 6 ps of the inverter} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=Mdg L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 880 280 0 0 {name=l99 lab=qdn_pass}
C {lab_pin.sym} 920 310 0 1 {name=l100 lab=dnb}
C {lab_pin.sym} 920 280 0 1 {name=l101 lab=vdd}
T {same as the true output driver} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mdh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l102 lab=dnb}
C {lab_pin.sym} 880 400 0 0 {name=l103 lab=qdn_pass}
C {lab_pin.sym} 920 430 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l105 lab=vss}
T {same as the true output driver} 940 430 0 0 0.2 0.2 {}
C {capa.sym} 1200 340 0 0 {name=Cd1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 310 0 1 {name=l106 lab=dn}
C {lab_pin.sym} 1200 370 0 1 {name=l107 lab=vss}
T {estimated wire load, 40 um to the pump} 1220 330 0 0 0.2 0.2 {}
C {capa.sym} 1400 340 0 0 {name=Cd2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 310 0 1 {name=l108 lab=dnb}
C {lab_pin.sym} 1400 370 0 1 {name=l109 lab=vss}
T {estimated wire load, 40 um to the pump} 1420 330 0 0 0.2 0.2 {}
C {capa.sym} 1600 -300 0 0 {name=Cperr m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 -330 0 1 {name=l110 lab=perr}
C {lab_pin.sym} 1600 -270 0 1 {name=l111 lab=vss}
T {estimated wire load, 100 um to the logic} 1620 -310 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clr}
C {opin.sym} -400 -480 0 0 {name=p4 lab=up}
C {opin.sym} -400 -440 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -400 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -360 0 0 {name=p7 lab=dnb}
C {opin.sym} -400 -320 0 0 {name=p8 lab=perr}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
