outbuf testbench
* =============================================================================
* outbuf.sp  output buffer duty cycle, swing and current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd1   vdd1  0  {vdd}
Vdd2   vdd2  0  {vdd}
Vbias  vddb  0  {vdd}
Ibias1 vddb  ib1  20u
Ibias2 vddb  ib2  20u

* -----------------------------------------------------------------------------
* Ring outputs: 1.0 GHz at 0.5 Vpp, 1.25 GHz at 0.3 Vpp, CM 1.2 V
* -----------------------------------------------------------------------------
Vp1  sp1  0  sin(1.2 0.25  1.0g 0 0 0)
Vn1  sn1  0  sin(1.2 0.25  1.0g 0 0 180)
Vp2  sp2  0  sin(1.2 0.15 1.25g 0 0 0)
Vn2  sn2  0  sin(1.2 0.15 1.25g 0 0 180)
Rp1  sp1  inp1  1k
Rn1  sn1  inn1  1k
Rp2  sp2  inp2  1k
Rn2  sn2  inn2  1k

* -----------------------------------------------------------------------------
* Buffers into the spine load
* -----------------------------------------------------------------------------
X1  inp1 inn1 ib1 out1 vdd1 0  donar_outbuf
X2  inp2 inn2 ib2 out2 vdd2 0  donar_outbuf
C1  out1  0  60f
C2  out2  0  60f

* Smooth slicers at vdd/2 so that an average gives the duty cycle.
Bd1 diff1  0  V = v(inp1) - v(inn1)
B1  high1  0  V = 0.5 * (1 + tanh((v(out1) - {vdd}/2) / 0.005))
B2  high2  0  V = 0.5 * (1 + tanh((v(out2) - {vdd}/2) / 0.005))

.tran 1p 22n 0 1p

* -----------------------------------------------------------------------------
* Figures over ten (1.0 GHz) and twelve (1.25 GHz) cycles after start-up
* -----------------------------------------------------------------------------
.meas tran high_avg    avg v(high1) from=12n to=22n
.meas tran out_max     max v(out1)  from=12n to=22n
.meas tran out_min     min v(out1)  from=12n to=22n
.meas tran idd_avg     avg i(Vdd1)  from=12n to=22n
.meas tran delay       trig v(diff1) val=0 td=19.99n rise=1 targ v(out1) val={vdd/2} td=19.99n rise=1
.meas tran high_small  avg v(high2) from=12n to=21.6n
.meas tran small_max   max v(out2)  from=12n to=21.6n
.meas tran small_min   min v(out2)  from=12n to=21.6n

.meas tran duty_pct        param='100 * high_avg'
.meas tran swing_pct       param='100 * (out_max - out_min) / vdd'
.meas tran delay_ps        param='1e12 * delay'
.meas tran idd_ua          param='-1e6 * idd_avg'
.meas tran duty_small_pct  param='100 * high_small'
.meas tran swing_small_pct param='100 * (small_max - small_min) / vdd'

.end
