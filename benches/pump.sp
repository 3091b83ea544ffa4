* pump.sp  charge pump and loop filter bench
* =============================================================================

* -----------------------------------------------------------------------------
* Shared supplies and inputs
* -----------------------------------------------------------------------------
vlo   lo   0 0
vhi   hi   0 {vdd}
* vmid follows vdd/2, as the bias ladder does, so the hold figures are
* taken against v(vmsrc) rather than a fixed 0.9 V.
vmids vmsrc 0 {vdd/2}

* up and dn pulses for the current runs, 80 ps edges through 50 ohm
vup   up_s   0 pwl(0 0 10n 0 10.08n {vdd} 40n {vdd} 40.08n 0)
vupb  upb_s  0 pwl(0 {vdd} 10n {vdd} 10.08n 0 40n 0 40.08n {vdd})
vdn   dn_s   0 pwl(0 0 50n 0 50.08n {vdd} 80n {vdd} 80.08n 0)
vdnb  dnb_s  0 pwl(0 {vdd} 50n {vdd} 50.08n 0 80n 0 80.08n {vdd})
rup   up_s   up   50
rupb  upb_s  upb  50
rdn   dn_s   dn   50
rdnb  dnb_s  dnb  50

* hold asserted at 2 ns for the hold runs
vhold hold_s 0 pwl(0 0 2n 0 2.08n {vdd})
rhold hold_s hold 50

* -----------------------------------------------------------------------------
* Hold runs from 0.5 V, 1.3 V and 0 V
* -----------------------------------------------------------------------------
* icp = 4 throughout. Each copy has its own 50 kOhm vmid source and supply,
* and its 20 uA bias comes from that supply, so idd_ua includes it.
.subckt holdcase hold vmsrc vctrl c1 lo hi
vsup vsupply 0 {vdd}
rmid vmsrc vmid 50k
iref vsupply ibias 20u
xcp lo hi lo hi hi lo lo hold vmid ibias vctrl c1 vsupply 0 donar_cp
xlpf vctrl c1 0 donar_lpf
.ends

xh1 hold vmsrc vc_h1 c1_h1 lo hi holdcase
xh2 hold vmsrc vc_h2 c1_h2 lo hi holdcase
xh3 hold vmsrc vc_h3 c1_h3 lo hi holdcase
.ic v(vc_h1)=0.5 v(c1_h1)=0.5 v(vc_h2)=1.3 v(c1_h2)=1.3 v(vc_h3)=0 v(c1_h3)=0

* -----------------------------------------------------------------------------
* Current runs with vctrl forced to 0.5, 0.9 and 1.3 V
* -----------------------------------------------------------------------------
.subckt currentcase up upb dn dnb vmsrc lo hi level=0.9
vsup vsupply 0 {vdd}
rmid vmsrc vmid 50k
iref vsupply ibias 20u
vforce vctrl 0 {level}
xcp up upb dn dnb hi lo lo lo vmid ibias vctrl c1 vsupply 0 donar_cp
xlpf vctrl c1 0 donar_lpf
.ends

xi1 up upb dn dnb vmsrc lo hi currentcase level=0.5
xi2 up upb dn dnb vmsrc lo hi currentcase level=0.9
xi3 up upb dn dnb vmsrc lo hi currentcase level=1.3

.control
set num_threads=1
tran 20p 110n 0 50p

* -----------------------------------------------------------------------------
* Samples on a uniform 20 ps grid
* -----------------------------------------------------------------------------
* Every figure starts at a sentinel, so a run that leaves out a vector cannot
* leave a stale value behind.
let sentinel = 1e30
let vc1_60 = sentinel
let vc2_60 = sentinel
let vc3_100 = sentinel
let c11_60 = sentinel
let c12_60 = sentinel
let c13_100 = sentinel
let iu1 = sentinel
let iu2 = sentinel
let iu3 = sentinel
let id1 = sentinel
let id2 = sentinel
let id3 = sentinel
let idle = sentinel

linearize v(vc_h1) v(vc_h2) v(vc_h3) v(c1_h1) v(c1_h2) v(c1_h3) v(vmsrc) i(v.xi1.vforce) i(v.xi2.vforce) i(v.xi3.vforce) i(v.xi2.vsup)

* Index k is k x 20 ps: hold rises at 2 ns, so 62 ns is index 3100.
let vc1_60  = v(vc_h1)[3100]
let vc2_60  = v(vc_h2)[3100]
let vc3_100 = v(vc_h3)[5100]
let c11_60  = v(c1_h1)[3100]
let c12_60  = v(c1_h2)[3100]
let c13_100 = v(c1_h3)[5100]
let iu1  = mean(i(v.xi1.vforce)[1250,2000])
let iu2  = mean(i(v.xi2.vforce)[1250,2000])
let iu3  = mean(i(v.xi3.vforce)[1250,2000])
let id1  = mean(i(v.xi1.vforce)[3250,4000])
let id2  = mean(i(v.xi2.vforce)[3250,4000])
let id3  = mean(i(v.xi3.vforce)[3250,4000])
let idle = mean(i(v.xi2.vsup)[4750,5500])

let failed = 0
foreach name vc1_60 vc2_60 vc3_100 c11_60 c12_60 c13_100 iu1 iu2 iu3 id1 id2 id3 idle
  if abs($name) > 1e29
    echo "pump: no value for $name"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let mid = v(vmsrc)[0]
let hold_vctrl = 1000*max(max(abs(vc1_60 - mid), abs(vc2_60 - mid)), abs(vc3_100 - mid))
let hold_c1 = 1000*max(max(abs(c11_60 - mid), abs(c12_60 - mid)), abs(c13_100 - mid))
let up_err = max(max(abs(iu1 - 100u), abs(iu2 - 100u)), abs(iu3 - 100u))
let dn_err = max(max(abs(-id1 - 100u), abs(-id2 - 100u)), abs(-id3 - 100u))
let icp_error = 100*max(up_err, dn_err)/100u
let icp_up = 1e6*iu2
let icp_dn = -1e6*id2
let idd = -1e6*idle

echo "hold_vctrl_mv = $&hold_vctrl"
echo "hold_c1_mv = $&hold_c1"
echo "icp_up_ua = $&icp_up"
echo "icp_dn_ua = $&icp_dn"
echo "icp_error_pct = $&icp_error"
echo "idd_ua = $&idd"
.endc
.end
