* vmid_hold.sp  vmid through a hold and its release
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, enable and hold
* -----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
ven    en_s   0  pulse(0 {vdd} 20n 100p 100p 10u 20u)
ren    en_s   en 50

* Hold rises once the bias has settled and falls after the logic's 70 ns settle.
vhold  hold_s 0  pwl(0 0 300n 0 300.08n {vdd} 370n {vdd} 370.08n 0)
rhold  hold_s hold 50

* -----------------------------------------------------------------------------
* One bias block, pump and filter
* -----------------------------------------------------------------------------
.subckt holding en hold vdd vss
xbias  en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd vss donar_bias

* currents the pump does not take
xdosc  ibosc  ibosc  vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdbuf1 ibbuf1 ibbuf1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdbuf2 ibbuf2 ibbuf2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdvmon ibvmon ibvmon vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* pump idle at icp 4, iref as in the pump bench
iref   vdd iref 100u
xcp    vss vdd vss vdd vdd vss vss hold vmid ibcp iref vctrl c1 vdd vss donar_cp
xlpf   vctrl c1 vss donar_lpf

* the oscillator's vmid pin, and its vctrl pin with the monitor's
cosc   vmid  vss 103f
cctrl  vctrl vss 114f
.ends

xlow   en hold vdd 0 holding
xhigh  en hold vdd 0 holding
xmid   en hold vdd 0 holding

.ic v(xlow.vctrl)=0.6 v(xlow.c1)=0.6 v(xhigh.vctrl)=1.2 v(xhigh.c1)=1.2
+   v(xmid.vctrl)={vdd/2} v(xmid.c1)={vdd/2}

.control
set num_threads=1
save v(xlow.vmid) v(xlow.vctrl) v(xlow.c1) v(xlow.xcp.tbn) v(xlow.xcp.nld)
+    v(xhigh.vmid) v(xhigh.vctrl) v(xhigh.c1) v(xhigh.xcp.tbn) v(xhigh.xcp.nld)
+    v(xmid.vmid) v(xmid.vctrl) v(xmid.c1) v(xmid.xcp.tbn) v(xmid.xcp.nld)
tran 0.1n 700n 0 0.1n
linearize
wrdata vmid_hold.wrdata v(xlow.vmid) v(xhigh.vmid) v(xmid.vmid) v(xlow.c1) v(xhigh.c1)
+      v(xmid.c1) v(xmid.xcp.tbn) v(xmid.xcp.nld)

* -----------------------------------------------------------------------------
* Each start against its own settled vmid
* -----------------------------------------------------------------------------
* Uniform 0.1 ns steps after linearize: hold rises at index 3000 (300 ns) and
* falls at 3700, the kick is judged up to 4700, and vmid settles by 6500.
let droop_worst = 0
let c1_worst    = 0
let vctrl_worst = 0
let area_worst  = 0
let kick_worst  = 0
let settled_min = 10
let settled_max = -10
foreach start xlow xhigh xmid
  let vm      = v({$start}.vmid)
  let settled = mean(vm[6500,7000])
  let droop   = settled - vecmin(vm[3000,3700])
  let c1_off  = v({$start}.c1)[3700] - settled
  let vc_off  = v({$start}.vctrl)[3700] - settled
  let excess  = vm[3700,4700] - settled
  let area    = 0.1n * (1001 * mean(abs(excess)) - (abs(excess[0]) + abs(excess[1000])) / 2)
  let kick    = vecmax(excess)
  if abs(vecmin(excess)) gt abs(kick)
    let kick = vecmin(excess)
  end
  let droop_worst = max(droop_worst, droop)
  let area_worst  = max(area_worst, area)
  if abs(c1_off) gt abs(c1_worst)
    let c1_worst = c1_off
  end
  if abs(vc_off) gt abs(vctrl_worst)
    let vctrl_worst = vc_off
  end
  if abs(kick) gt abs(kick_worst)
    let kick_worst = kick
  end
  let settled_min = min(settled_min, settled)
  let settled_max = max(settled_max, settled)
end

* -----------------------------------------------------------------------------
* Pair nodes of the mid start in hold and after the release
* -----------------------------------------------------------------------------
let tbn_hold_v = v(xmid.xcp.tbn)[3690]
let tbn_free_v = v(xmid.xcp.tbn)[4200]
let nld_hold_v = v(xmid.xcp.nld)[3690]
let nld_free_v = v(xmid.xcp.nld)[4200]

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A dead ladder or one still moving at the end must not print a figure.
let drift = vecmax(abs(v(xmid.vmid)[6500,7000] - mean(v(xmid.vmid)[6500,7000])))
if (settled_min lt 0.7) or (settled_max gt 1.1) or (drift gt 1m)
  echo "vmid_hold bench error: vmid $&settled_min to $&settled_max V, drift $&drift V at the end"
else
  let vmid_mv          = mean(v(xmid.vmid)[6500,7000]) * 1e3
  let vmid_droop_mv    = droop_worst * 1e3
  let c1_release_mv    = c1_worst * 1e3
  let vctrl_release_mv = vctrl_worst * 1e3
  let vmid_area_vns    = area_worst * 1e9
  let vmid_kick_mv     = kick_worst * 1e3
  print vmid_mv vmid_droop_mv c1_release_mv vctrl_release_mv vmid_area_vns vmid_kick_mv
  print tbn_hold_v tbn_free_v nld_hold_v nld_free_v
end
.endc

.end
