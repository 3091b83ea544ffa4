donar_osc top band testbench
* =============================================================================
* osc.sp  oscillator core top band, fed by donar_bias
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and controls: code 63, vctrl 1.3 V
* -----------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vddbuf  vddbuf  0  {vdd}
Vctrl   vctrl   0  1.3
Ven     en      0  {vdd}
Vb5     band5   0  {vdd}
Vb4     band4   0  {vdd}
Vb3     band3   0  {vdd}
Vb2     band2   0  {vdd}
Vb1     band1   0  {vdd}
Vb0     band0   0  {vdd}

* -----------------------------------------------------------------------------
* Bias, core and both output buffers
* -----------------------------------------------------------------------------
Xbias  en ibosc ibclk ibdiv ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias
Xosc   vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc
Xclk   outp outn ibclk clk_out vddbuf 0 donar_outbuf
Xdiv   outp outn ibdiv div_in  vddbuf 0 donar_outbuf

* -----------------------------------------------------------------------------
* Inputs of the blocks left out
* -----------------------------------------------------------------------------
* clock spine
Cclk    clk_out 0  60f

* divider clock: donar_div's clocked gates as one pair, and its clk wire
Xdivp   divq div_in vddbuf vddbuf sky130_fd_pr__pfet_01v8 l=0.15 w=5.52 ad=1.60 as=1.60 pd=11.62 ps=11.62
Xdivn   divq div_in 0 0           sky130_fd_pr__nfet_01v8 l=0.15 w=4.92 ad=1.43 as=1.43 pd=10.42 ps=10.42
Cdivclk div_in 0  4f

* pump: iref and ibias diodes, and the vmid pin as an ac run reads it at tt
Xcpiref iref iref 0 0     sky130_fd_pr__nfet_01v8 l=4 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
Xcpbias ibcp ibcp 0 0     sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ccpvmid vmid 0  68f

* window monitor: ibias diode
Xvmbias ibvmon ibvmon 0 0 sky130_fd_pr__nfet_01v8 l=2 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
