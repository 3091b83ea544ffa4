* the same four devices as a layout extracts them: fingers apart, drains and sources either way
* round, the resistor in two segments, and a shorted dummy
.subckt donar_osc vctrl vmid band5 band4 band3 band2 band1 band0 ibias en outp outn iref vdd vss
X0 sum vctrl vsv vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 vsv vctrl sum vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 rep vmid vsr vss
+ sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.5
X3 vev net_12_5 vss sky130_fd_pr__res_high_po_0p35 l=8.5
X4 net_12_5 vsv vss sky130_fd_pr__res_high_po_0p35 l=8.5
X5 dac0 vdac vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
.ends
