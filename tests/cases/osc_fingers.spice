* three fingers of one device, drains and sources either way round, one finger of another
* length on the same nets, a shorted dummy, a resistor segment and a wiring capacitor
.subckt donar_osc vctrl vmid band5 band4 band3 band2 band1 band0 ibias en outp outn iref vdd vss
X0 on0 outn tail0 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X1 tail0 outn on0 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.3
X2 on0 outn tail0 vss
+ sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X3 on0 outn tail0 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=141.3 ps=1.09984k w=1 l=4
X5 vsv net_1 vss sky130_fd_pr__res_high_po_0p35 l=8.5
Cw0 on0 vss 2.85e-14
.ends donar_osc
