DONAR behavioural loop, reference phase step at N = 10
* =============================================================================
* loop.sp  Behavioural loop, reference phase step
* =============================================================================

.control
pre_osdi build/osdi/donar_bias.osdi
pre_osdi build/osdi/donar_vco.osdi
pre_osdi build/osdi/donar_pump.osdi
pre_osdi build/osdi/donar_vmon.osdi
.endc

.include donar_pll_model.sp

* -----------------------------------------------------------------------------
* Run values
* -----------------------------------------------------------------------------

.param vdd        = 1.8
.param fref       = 100e6
.param n          = 10
.param code       = 20
.param icp        = 4
.param t_release  = 100e-9
.param t_step     = 1200e-9
.param phase_step = 1e-9
.param t_stop     = 2e-6

* -----------------------------------------------------------------------------
* Reference with a phase step
* -----------------------------------------------------------------------------

* Edges from refa until t_step, from refb after, switched while both are low.
vrefa  refa  0  pulse(0 {vdd} {0.5/fref} 100p 100p {0.5/fref - 100p} {1/fref})
vrefb  refb  0  pulse(0 {vdd} {0.5/fref + phase_step} 100p 100p {0.5/fref - 100p} {1/fref})
bref   refs  0  v = time < {t_step} ? v(refa) : v(refb)
rref   refs  ref  50

* -----------------------------------------------------------------------------
* Control pins
* -----------------------------------------------------------------------------

vvdd   vdd   0  {vdd}
ven    en    0  {vdd}
vhold  hold  0  pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
vrst   rst   0  pwl(0 {vdd} {t_release} {vdd} {t_release + 50p} 0)
vb5    b5    0  {vdd*(floor(code/32) - 2*floor(code/64))}
vb4    b4    0  {vdd*(floor(code/16) - 2*floor(code/32))}
vb3    b3    0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vb2    b2    0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vb1    b1    0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vb0    b0    0  {vdd*(code           - 2*floor(code/2))}
vp3    p3    0  {vdd*(floor(n/8) - 2*floor(n/16))}
vp2    p2    0  {vdd*(floor(n/4) - 2*floor(n/8))}
vp1    p1    0  {vdd*(floor(n/2) - 2*floor(n/4))}
vp0    p0    0  {vdd*(n          - 2*floor(n/2))}
vi2    i2    0  {vdd*(floor(icp/4) - 2*floor(icp/8))}
vi1    i1    0  {vdd*(floor(icp/2) - 2*floor(icp/4))}
vi0    i0    0  {vdd*(icp          - 2*floor(icp/2))}

xpll   ref clk fb perr vlo vhi vctrl b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 i2 i1 i0
+      hold rst rst en vdd 0 donar_pll_model

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.option method=trap
.save v(ref) v(fb) v(vctrl)
.tran 100p {t_stop} 0 250p

.control
set num_threads=1
if $?wavefile = 0
  set wavefile = build/loop_waves.txt
end
run
set wr_singlescale
set wr_vecnames
wrdata $wavefile v(ref) v(fb) v(vctrl)
rusage time totaltime
.endc

.end
