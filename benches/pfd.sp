donar_pfd testbench

* =============================================================================
* pfd.sp  detector window, reset pulse and clear testbench
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vbench  vdd   0  {vdd}
vblock  vdut  0  {vdd}

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* ref rises through 50% at 2 ns + k 10 ns
vref    refs  0  pulse(0 {vdd} 1.925n 150p 150p 4.85n 10n)
rref    refs  ref  50

* fb offset per comparison k
*   k  0-7   late 500 ps (0-2 under clr)
*   k  8-12  early 500 ps
*   k 13-17  late 50 ps
*   k 18-22  early 50 ps
*   k 23-29  aligned
vfb     fbs   0  pwl(
+ 0n        0       2.425n    0       2.575n    {vdd}   7.425n    {vdd}
+ 7.575n    0       12.425n   0       12.575n   {vdd}   17.425n   {vdd}
+ 17.575n   0       22.425n   0       22.575n   {vdd}   27.425n   {vdd}
+ 27.575n   0       32.425n   0       32.575n   {vdd}   37.425n   {vdd}
+ 37.575n   0       42.425n   0       42.575n   {vdd}   47.425n   {vdd}
+ 47.575n   0       52.425n   0       52.575n   {vdd}   57.425n   {vdd}
+ 57.575n   0       62.425n   0       62.575n   {vdd}   67.425n   {vdd}
+ 67.575n   0       72.425n   0       72.575n   {vdd}   77.425n   {vdd}
+ 77.575n   0       81.425n   0       81.575n   {vdd}   86.425n   {vdd}
+ 86.575n   0       91.425n   0       91.575n   {vdd}   96.425n   {vdd}
+ 96.575n   0       101.425n  0       101.575n  {vdd}   106.425n  {vdd}
+ 106.575n  0       111.425n  0       111.575n  {vdd}   116.425n  {vdd}
+ 116.575n  0       121.425n  0       121.575n  {vdd}   126.425n  {vdd}
+ 126.575n  0       131.975n  0       132.125n  {vdd}   136.975n  {vdd}
+ 137.125n  0       141.975n  0       142.125n  {vdd}   146.975n  {vdd}
+ 147.125n  0       151.975n  0       152.125n  {vdd}   156.975n  {vdd}
+ 157.125n  0       161.975n  0       162.125n  {vdd}   166.975n  {vdd}
+ 167.125n  0       171.975n  0       172.125n  {vdd}   176.975n  {vdd}
+ 177.125n  0       181.875n  0       182.025n  {vdd}   186.875n  {vdd}
+ 187.025n  0       191.875n  0       192.025n  {vdd}   196.875n  {vdd}
+ 197.025n  0       201.875n  0       202.025n  {vdd}   206.875n  {vdd}
+ 207.025n  0       211.875n  0       212.025n  {vdd}   216.875n  {vdd}
+ 217.025n  0       221.875n  0       222.025n  {vdd}   226.875n  {vdd}
+ 227.025n  0       231.925n  0       232.075n  {vdd}   236.925n  {vdd}
+ 237.075n  0       241.925n  0       242.075n  {vdd}   246.925n  {vdd}
+ 247.075n  0       251.925n  0       252.075n  {vdd}   256.925n  {vdd}
+ 257.075n  0       261.925n  0       262.075n  {vdd}   266.925n  {vdd}
+ 267.075n  0       271.925n  0       272.075n  {vdd}   276.925n  {vdd}
+ 277.075n  0       281.925n  0       282.075n  {vdd}   286.925n  {vdd}
+ 287.075n  0       291.925n  0       292.075n  {vdd}   296.925n  {vdd}
+ 297.075n  0
+ )
rfb     fbs   fb  50

* clr released 2 ns before comparison 3
vclr    clrs  0  pwl(0 {vdd}  29.95n {vdd}  30.05n 0)
rclr    clrs  clr  50

* -----------------------------------------------------------------------------
* Block and loads
* -----------------------------------------------------------------------------

xdut    ref fb clr up upb dn dnb perr vdut 0  donar_pfd

* pump switch gates, 9 fF each
xloadu  up    0 0 vdd vdd  loadu   sky130_fd_sc_hd__inv_4
xloadub upb   0 0 vdd vdd  loadub  sky130_fd_sc_hd__inv_4
xloadd  dn    0 0 vdd vdd  loadd   sky130_fd_sc_hd__inv_4
xloaddb dnb   0 0 vdd vdd  loaddb  sky130_fd_sc_hd__inv_4

* reference-clocked logic flip-flop on perr
xsample ref perr vdd 0 0 vdd vdd  perrq  sky130_fd_sc_hd__dfrtp_1

* =============================================================================
* Run and measurements
* =============================================================================

.control
tran 5p 290n 0 10p

let half   = v(vdd)[0] / 2
let failed = 0

* perr of comparison k, sampled 100 ps after reference edge k+1
let errors = 0
let k = 3
while k < 28
  let tsample = 10e-9 * (k + 1) + 2.1e-9
  let expect  = k lt 13
  let sample  = -100
  meas tran sample find v(perr) at=$&tsample
  if sample lt -10
    let failed = 1
  end
  if (sample gt half) ne expect
    let errors = errors + 1
  end
  let k = k + 1
end

* pulse widths, aligned comparisons 24-28
let upsum = 0
let dnsum = 0
let k = 24
while k < 29
  let tstart = 10e-9 * k + 1e-9
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=$&half rise=1 td=$&tstart targ v(up) val=$&half fall=1 td=$&tstart
  meas tran wdn trig v(dn) val=$&half rise=1 td=$&tstart targ v(dn) val=$&half fall=1 td=$&tstart
  if (wup lt 0) or (wdn lt 0)
    let failed = 1
  end
  let upsum = upsum + wup
  let dnsum = dnsum + wdn
  let k = k + 1
end
let upwidth = upsum / 5
let dnwidth = dnsum / 5

* complement crossings, aligned comparison 26
let tstart = 10e-9 * 26 + 1e-9
let worst  = 0
let ttrue  = -1
let tcomp  = -1
meas tran ttrue when v(up)=$&half  rise=1 td=$&tstart
meas tran tcomp when v(upb)=$&half fall=1 td=$&tstart
let failed = failed or (ttrue lt 0) or (tcomp lt 0)
let worst  = max(worst, abs(ttrue - tcomp))
let ttrue  = -1
let tcomp  = -1
meas tran ttrue when v(up)=$&half  fall=1 td=$&tstart
meas tran tcomp when v(upb)=$&half rise=1 td=$&tstart
let failed = failed or (ttrue lt 0) or (tcomp lt 0)
let worst  = max(worst, abs(ttrue - tcomp))
let ttrue  = -1
let tcomp  = -1
meas tran ttrue when v(dn)=$&half  rise=1 td=$&tstart
meas tran tcomp when v(dnb)=$&half fall=1 td=$&tstart
let failed = failed or (ttrue lt 0) or (tcomp lt 0)
let worst  = max(worst, abs(ttrue - tcomp))
let ttrue  = -1
let tcomp  = -1
meas tran ttrue when v(dn)=$&half  fall=1 td=$&tstart
meas tran tcomp when v(dnb)=$&half rise=1 td=$&tstart
let failed = failed or (ttrue lt 0) or (tcomp lt 0)
let worst  = max(worst, abs(ttrue - tcomp))

* outputs while clr is high, across three ref and fb edges
let upmax  = 100
let dnmax  = 100
let upbmin = -100
let dnbmin = -100
meas tran upmax  max v(up)  from=1n to=29.9n
meas tran dnmax  max v(dn)  from=1n to=29.9n
meas tran upbmin min v(upb) from=1n to=29.9n
meas tran dnbmin min v(dnb) from=1n to=29.9n
let clrerrors = (upmax gt half) + (dnmax gt half) + (upbmin lt half) + (dnbmin lt half)

* block supply current over the compared cycles
let iavg = 1
meas tran iavg avg i(vblock) from=30n to=280n
let failed = failed or (iavg gt 0)

if failed
  echo "error: a pfd measurement failed, no figures printed"
else
  let perr_errors        = errors
  let min_pulse_ps       = 1e12 * (upwidth + dnwidth) / 2
  let up_dn_skew_ps      = 1e12 * abs(upwidth - dnwidth)
  let complement_skew_ps = 1e12 * worst
  let clr_errors         = clrerrors
  let idd_ua             = -1e6 * iavg
  echo "perr_errors = $&perr_errors"
  echo "min_pulse_ps = $&min_pulse_ps"
  echo "up_dn_skew_ps = $&up_dn_skew_ps"
  echo "complement_skew_ps = $&complement_skew_ps"
  echo "clr_errors = $&clr_errors"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
