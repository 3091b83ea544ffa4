* =============================================================================
* donar_div.sp  Behavioural divide-by-N with restart, XSPICE digital
* =============================================================================

.subckt donar_div_beh clk p3 p2 p1 p0 rst fb
+ vdd=1.8 t_in=1p t_clk=100p t_gate=10p t_edge=10p

* input bridges
ain [clk p3 p2 p1 p0 rst] [dclk dp3 dp2 dp1 dp0 drst] div_adc
.model div_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay={t_in} fall_delay={t_in})

* The count runs down from N to 1 and reloads N on the next clock edge,
* where fb rises. While rst is high the count is loaded with N and fb is
* held low, so after release the first fb rising edge follows the Nth clk
* rising edge.

* asynchronous load from p
aset0 [drst dp0]  dset0 div_and
aset1 [drst dp1]  dset1 div_and
aset2 [drst dp2]  dset2 div_and
aset3 [drst dp3]  dset3 div_and
aclr0 [drst ~dp0] dclr0 div_and
aclr1 [drst ~dp1] dclr1 div_and
aclr2 [drst ~dp2] dclr2 div_and
aclr3 [drst ~dp3] dclr3 div_and

* count register
aq0 dd0 dclk dset0 dclr0 dq0 NULL div_ff
aq1 dd1 dclk dset1 dclr1 dq1 NULL div_ff
aq2 dd2 dclk dset2 dclr2 dq2 NULL div_ff
aq3 dd3 dclk dset3 dclr3 dq3 NULL div_ff

* decrement
adec0 dq0 ddec0 div_inv
adec1 [dq1 dq0] ddec1 div_xnor
aborrow1 [dq0 dq1] dborrow1 div_nor
adec2 [dq2 dborrow1] ddec2 div_xor
aborrow2 [dq0 dq1 dq2] dborrow2 div_nor
adec3 [dq3 dborrow2] ddec3 div_xor

* terminal count (count = 1) and reload
aterm [~dq3 ~dq2 ~dq1 dq0] dterm div_and
aload0 [dterm dp0] dload0 div_and
aload1 [dterm dp1] dload1 div_and
aload2 [dterm dp2] dload2 div_and
aload3 [dterm dp3] dload3 div_and
akeep0 [~dterm ddec0] dkeep0 div_and
akeep1 [~dterm ddec1] dkeep1 div_and
akeep2 [~dterm ddec2] dkeep2 div_and
akeep3 [~dterm ddec3] dkeep3 div_and
anext0 [dload0 dkeep0] dd0 div_or
anext1 [dload1 dkeep1] dd1 div_or
anext2 [dload2 dkeep2] dd2 div_or
anext3 [dload3 dkeep3] dd3 div_or

* output register
afb dterm dclk NULL drst dfb NULL div_ff

* output bridge
aout [dfb] [fb] div_dac

.model div_ff d_dff (clk_delay={t_clk} set_delay={t_clk} reset_delay={t_clk}
+ rise_delay=1p fall_delay=1p ic=0)
.model div_and  d_and      (rise_delay={t_gate} fall_delay={t_gate})
.model div_or   d_or       (rise_delay={t_gate} fall_delay={t_gate})
.model div_nor  d_nor      (rise_delay={t_gate} fall_delay={t_gate})
.model div_xor  d_xor      (rise_delay={t_gate} fall_delay={t_gate})
.model div_xnor d_xnor     (rise_delay={t_gate} fall_delay={t_gate})
.model div_inv  d_inverter (rise_delay={t_gate} fall_delay={t_gate})
.model div_dac  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={t_edge} t_fall={t_edge})
.ends donar_div_beh
