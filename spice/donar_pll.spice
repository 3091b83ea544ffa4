* =============================================================================
* donar_pll.spice  DONAR PLL top, blocks and their nets
* =============================================================================

.subckt donar_pll ref_in clk_out fb perr vlo vhi vctrl
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ hold div_rst pfd_clr en vdd vss

* bias and references
xbias  en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd vss donar_bias

* oscillator and buffers
xosc   vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd vss donar_osc
xbout  outp outn ibbuf1 clk_out vdd vss donar_outbuf
xbdiv  outp outn ibbuf2 divclk vdd vss donar_outbuf

* feedback path
xdiv   divclk p3 p2 p1 p0 div_rst fb vdd vss donar_div
xpfd   ref_in fb pfd_clr up upb dn dnb perr vdd vss donar_pfd

* pump, filter and window
xcp    up upb dn dnb icp2 icp1 icp0 hold vmid ibcp iref vctrl c1 vdd vss donar_cp
xlpf   vctrl c1 vss donar_lpf
xvmon  vctrl vreflo vrefhi ibvmon vlo vhi vdd vss donar_vmon

.ends donar_pll
