vmon testbench
* =============================================================================
* vmon.sp  window comparator trip points and current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and references
* -----------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vbias  vddb  0  {vdd}
Ibias  vddb  ib  20u
Vlo    reflo 0  0.6
Vhi    refhi 0  1.2

* Loop filter node: 0.4 V to 1.4 V and back, 0.5 mV/ns
Vctrl  ctrl  0  pwl(0 0.4  100n 0.4  2.1u 1.4  4.1u 0.4  4.2u 0.4)

* -----------------------------------------------------------------------------
* Monitor into logic inputs
* -----------------------------------------------------------------------------
X1  ctrl reflo refhi ib lo hi vdd 0  donar_vmon
C1  lo  0  5f
C2  hi  0  5f

.tran 1n 4.2u 0 1n

* -----------------------------------------------------------------------------
* Trip points on both ramps
* -----------------------------------------------------------------------------
.meas tran lo_up   find v(ctrl) when v(lo)={vdd/2} fall=1 td=100n
.meas tran lo_down find v(ctrl) when v(lo)={vdd/2} rise=1 td=2.1u
.meas tran hi_up   find v(ctrl) when v(hi)={vdd/2} rise=1 td=100n
.meas tran hi_down find v(ctrl) when v(hi)={vdd/2} fall=1 td=2.1u
.meas tran idd_avg avg i(Vdd) from=100n to=4.1u

* Each trip error keeps the sign of the larger of its two ramps.
.meas tran trip_lo_mv param='abs(lo_up - 0.6) > abs(lo_down - 0.6) ? 1000 * (lo_up - 0.6) : 1000 * (lo_down - 0.6)'
.meas tran trip_hi_mv param='abs(hi_up - 1.2) > abs(hi_down - 1.2) ? 1000 * (hi_up - 1.2) : 1000 * (hi_down - 1.2)'
.meas tran idd_ua     param='-1e6 * idd_avg'

.end
