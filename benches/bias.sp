* bias.sp  donar_bias start-up, currents and references
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and enable
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
ven  en_src 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
ren  en_src en 50

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
xdut en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias

* -----------------------------------------------------------------------------
* Consumer diodes
* -----------------------------------------------------------------------------
vsosc  ibosc  dosc  0
vsbuf1 ibbuf1 dbuf1 0
vsbuf2 ibbuf2 dbuf2 0
vscp   ibcp   dcp   0
vsvmon ibvmon dvmon 0
xdosc  dosc  dosc  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdbuf1 dbuf1 dbuf1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdbuf2 dbuf2 dbuf2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdcp   dcp   dcp   0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdvmon dvmon dvmon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* vmid drives the pump's hold buffer (68 fF) and the oscillator's vmid pin (103 fF)
cmid vmid 0 171f

.control
set num_threads=1
tran 0.5n 1u 0 0.5n
linearize

* -----------------------------------------------------------------------------
* Final values, averaged over the last 100 ns
* -----------------------------------------------------------------------------
* Uniform 0.5 ns steps after linearize, so index 1800 is 900 ns.
let i_osc  = mean(i(vsosc)[1800,2000])
let i_buf1 = mean(i(vsbuf1)[1800,2000])
let i_buf2 = mean(i(vsbuf2)[1800,2000])
let i_cp   = mean(i(vscp)[1800,2000])
let i_vmon = mean(i(vsvmon)[1800,2000])
let v_mid  = mean(v(vmid)[1800,2000])
let v_lo   = mean(v(vreflo)[1800,2000])
let v_hi   = mean(v(vrefhi)[1800,2000])
let i_on   = mean(i(vdd)[1800,2000])
let i_off  = mean(i(vdd)[10,36])

* -----------------------------------------------------------------------------
* Settling
* -----------------------------------------------------------------------------
* The last time any signal lies outside its band marks the settling point.
let out_osc  = abs(i(vsosc)  - i_osc)  gt 0.02*abs(i_osc)
let out_buf1 = abs(i(vsbuf1) - i_buf1) gt 0.02*abs(i_buf1)
let out_buf2 = abs(i(vsbuf2) - i_buf2) gt 0.02*abs(i_buf2)
let out_cp   = abs(i(vscp)   - i_cp)   gt 0.02*abs(i_cp)
let out_vmon = abs(i(vsvmon) - i_vmon) gt 0.02*abs(i_vmon)
let out_mid  = abs(v(vmid)   - v_mid)  gt 5m
let outside  = out_osc + out_buf1 + out_buf2 + out_cp + out_vmon + out_mid
let t_last   = vecmax((outside gt 0) * time)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let i_mean = (i_osc + i_buf1 + i_buf2 + i_cp + i_vmon) / 5
let i_max  = max(max(max(i_osc, i_buf1), max(i_buf2, i_cp)), i_vmon)
let i_min  = min(min(min(i_osc, i_buf1), min(i_buf2, i_cp)), i_vmon)
let spread = 100 * max(i_max - i_mean, i_mean - i_min) / i_mean

* A dead reference or one still moving at the end must not print a figure.
if (i_min lt 5u) or (t_last lt 20n) or (t_last gt 800n)
  echo "bias bench error: outputs dead or unsettled, t_last $&t_last s, i_min $&i_min A"
else
  let settle_ns        = (t_last - 20n) * 1e9
  let ibias_ua         = i_mean * 1e6
  let ibias_spread_pct = spread
  let vmid_mv          = v_mid * 1e3
  let vreflo_mv        = v_lo * 1e3
  let vrefhi_mv        = v_hi * 1e3
  let idd_ua           = -i_on * 1e6
  let off_ua           = -i_off * 1e6
  print settle_ns ibias_ua ibias_spread_pct vmid_mv vreflo_mv vrefhi_mv idd_ua off_ua
end
.endc

.end
