DONAR behavioural loop, reference phase step at N = 10
* =============================================================================
* loop.sp  Behavioural loop, reference phase step
* =============================================================================

.control
pre_osdi build/osdi/donar_vco.osdi
pre_osdi build/osdi/donar_pump.osdi
.endc

.include donar_pfd.sp
.include donar_div.sp

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

.param vdd        = 1.8
.param vmid       = 0.9
.param fref       = 100e6
.param n          = 10
.param icp        = 100e-6
.param r          = 10e3
.param c1         = 16e-12
.param c2         = 0.6e-12
.param kvco       = 200e6
.param f_band     = {n*fref}
.param t_release  = 2e-9
.param t_step     = 300e-9
.param phase_step = 1e-9
.param t_stop     = 1.5e-6

* The first reference edge is placed on the first feedback edge after the
* divider restart. The oscillator rises at (k + 0.5)/f_band from phase0 = 0.5,
* and t_div holds the divider's bridge and clock-to-output delays.
.param t_div      = 102e-12
.param t_first    = {(floor(t_release*f_band + 0.5) + n - 0.5)/f_band + t_div}
.param t_shift    = {t_first + floor(t_step*fref + 0.5)/fref}

* -----------------------------------------------------------------------------
* Reference with a phase step
* -----------------------------------------------------------------------------

* Edges from refa until t_shift, from refb after, switched while both are low.
vrefa refa 0 pulse(0 {vdd} {t_first} 10p 10p {0.5/fref - 10p} {1/fref})
vrefb refb 0 pulse(0 {vdd} {t_first + phase_step} 10p 10p {0.5/fref - 10p} {1/fref})
bref  ref  0 v = time < {t_shift - 0.2/fref} ? v(refa) : v(refb)

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------

vvmid  vmid  0 {vmid}
vhold  hold  0 0
vclr   clr   0 0
vrst   rst   0 pwl(0 {vdd} {t_release} {vdd} {t_release + 10p} 0)
vp3    p3    0 {vdd*floor(n/8)}
vp2    p2    0 {vdd*(floor(n/4) - 2*floor(n/8))}
vp1    p1    0 {vdd*(floor(n/2) - 2*floor(n/4))}
vp0    p0    0 {vdd*(n - 2*floor(n/2))}

xpfd   ref fb clr up dn perr                    donar_pfd_beh vdd={vdd}
npump  up dn hold vmid vctrl c1                 pump
nvco   vctrl clk clkb                           vco
xdiv   clk p3 p2 p1 p0 rst fb                   donar_div_beh vdd={vdd}

.model pump donar_pump (icp={icp} r={r} c1={c1} c2={c2} vdd={vdd})
.model vco  donar_vco  (f_band={f_band} kvco={kvco} vmid={vmid} vdd={vdd})

.ic v(vctrl)={vmid} v(c1)={vmid}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.option method=trap
.save v(ref) v(fb) v(vctrl) v(c1)
.tran 20p {t_stop} 0 20p

.control
set num_threads=1
if $?wavefile = 0
  set wavefile = build/loop_waves.txt
end
run
set wr_singlescale
set wr_vecnames
wrdata $wavefile v(ref) v(fb)
rusage time totaltime
.endc

.end
