* =============================================================================
* donar_pll_model.sp  Behavioural PLL top, ports of donar_pll
* =============================================================================

.include donar_pll_model.param
.include donar_pfd.sp
.include donar_div.sp

.subckt donar_pll_model ref_in clk_out fb perr vlo vhi vctrl
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ hold div_rst pfd_clr en vdd vss

* bias and window
nbias  en bias vmid                                                  bias_model
nvmon  vctrl vlo vhi                                                 vmon_model

* oscillator
nosc   vctrl vmid band5 band4 band3 band2 band1 band0 bias clk_out outn iref  vco_model

* feedback path
xdiv   clk_out p3 p2 p1 p0 div_rst fb                                donar_div_beh
+      vdd={donar_vdd} t_clk={donar_div_t_clk}
xpfd   ref_in fb pfd_clr up dn perr                                  donar_pfd_beh
+      vdd={donar_vdd} t_clk={donar_pfd_t_clk} skew={donar_pfd_skew}
+      t_reset={donar_t_reset} window={donar_window}

* pump and filter
npump  up dn icp2 icp1 icp0 hold vmid iref vctrl c1                  pump_model

.model bias_model donar_bias (tau={donar_tau_bias} vmid0={donar_vmid} vdd={donar_vdd})
.model vmon_model donar_vmon (v_low={donar_v_low} v_high={donar_v_high} vdd={donar_vdd})
.model vco_model  donar_vco  (i_base={donar_i_base} i_lsb={donar_i_lsb} i_bow={donar_i_bow}
+                             gm={donar_gm} gm2={donar_gm2} f_unit={donar_f_unit}
+                             alpha={donar_alpha} kappa={donar_kappa} beta0={donar_beta0}
+                             vdd={donar_vdd})
.model pump_model donar_pump (up_gain={donar_up_gain} up_slope={donar_up_slope}
+                             dn_gain={donar_dn_gain} dn_slope={donar_dn_slope}
+                             r={donar_r} c1={donar_c1} c2={donar_c2} g2={donar_g2}
+                             ron={donar_ron}
+                             vdd={donar_vdd})
.ends donar_pll_model
