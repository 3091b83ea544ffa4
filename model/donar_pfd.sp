* =============================================================================
* donar_pfd.sp  Behavioural tristate detector, XSPICE digital
* =============================================================================

.subckt donar_pfd_beh ref fb clr up dn perr
+ vdd=1.8 t_in=1p t_clk=60p t_reset=100p t_edge=10p window=150p

* input bridges
aref [ref fb clr] [dref dfb dclr] pfd_adc
.model pfd_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay={t_in} fall_delay={t_in})

* tristate core
ahigh dhigh pfd_high
.model pfd_high d_pullup (load=1e-15)

aup dhigh dref NULL dreset dup NULL pfd_ff
adn dhigh dfb  NULL dreset ddn NULL pfd_ff
.model pfd_ff d_dff (clk_delay={t_clk} set_delay={t_clk} reset_delay={t_clk}
+ rise_delay=1p fall_delay=1p ic=0)

* Both outputs high is seen by the AND after t_reset, which sets the
* width of the overlap pulses and keeps the detector out of its dead zone.
aboth [dup ddn] dboth pfd_reset_and
.model pfd_reset_and d_and (rise_delay={t_reset} fall_delay=1p)
areset [dboth dclr] dreset pfd_or
.model pfd_or d_or (rise_delay=1p fall_delay=1p)

* phase error window
adiff [dup ddn] ddiff pfd_xor
.model pfd_xor d_xor (rise_delay=1p fall_delay=1p)
alate ddiff dlate pfd_window
.model pfd_window d_buffer (rise_delay={window} fall_delay={window})
aerr [ddiff dlate] derr pfd_and
.model pfd_and d_and (rise_delay=1p fall_delay=1p)

* output bridges
aout [dup ddn derr] [up dn perr] pfd_dac
.model pfd_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={t_edge} t_fall={t_edge})
.ends donar_pfd_beh
