* donar_osc reduced to four devices, as the schematic names them
.subckt donar_osc vctrl vmid band5 band4 band3 band2 band1 band0 ibias en outp outn iref vdd vss
XMV sum vctrl vsv vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2
XMR rep vmid vsr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2
XRV vev vsv vss sky130_fd_pr__res_high_po W=0.35 L=17
XMD0 dac0 vdac vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
.ends
