donar_osc top band testbench
* =============================================================================
* osc.sp  oscillator core top band with both buffer loads
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and controls: code 63, vctrl 1.3 V
* -----------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vddbuf  vddbuf  0  {vdd}
Vctrl   vctrl   0  1.3
Vmid    vmid    0  {vdd/2}
Ven     en      0  {vdd}
Ibosc   vdd     ibosc   20u
Ibclk   vddbuf  ibclk   20u
Ibdiv   vddbuf  ibdiv   20u
Vb5     band5   0  {vdd}
Vb4     band4   0  {vdd}
Vb3     band3   0  {vdd}
Vb2     band2   0  {vdd}
Vb1     band1   0  {vdd}
Vb0     band0   0  {vdd}

* -----------------------------------------------------------------------------
* Core, both output buffers and their loads
* -----------------------------------------------------------------------------
Xosc   vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc
Xclk   outp outn ibclk clk_out vddbuf 0 donar_outbuf
Xdiv   outp outn ibdiv div_in  vddbuf 0 donar_outbuf
Cclk   clk_out 0  60f
Xdivn  div_load div_in 0 0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdivp  div_load div_in vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump input: an NMOS diode at the pump's ibias density
Xpump  iref iref 0 0  sky130_fd_pr__nfet_01v8 L=2 W=40 nf=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential kick off the balanced operating point
.ic v(outp)=1.5 v(outn)=1.0

* 8 ps is over 60 steps a cycle up to 2 GHz.
.tran 8p 24n 0 8p

* -----------------------------------------------------------------------------
* Frequency over eight cycles after eight
* -----------------------------------------------------------------------------
.meas tran t_start when v(outp)=v(outn) rise=8
.meas tran t_end   when v(outp)=v(outn) rise=16
.meas tran f_high_mhz param='8 / (t_end - t_start) / 1e6'
.end
