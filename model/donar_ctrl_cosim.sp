* =============================================================================
* donar_ctrl_cosim.sp  donar_ctrl in Verilator through d_cosim
* =============================================================================

.subckt donar_ctrl_cosim ref_clk fb_clk rst_n enable mode3 mode2 mode1 mode0
+ addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ div_rst pfd_clr hold en lock lol cal_fail vdd vss
+ vdd_level=1.8 t_in=13p t_clk_q=350p t_edge=80p

* An adc_bridge sees an edge at the time point after its crossing, and each output
* then changes t_in + t_clk_q later. With no faster event the steps between are
* the deck's bound, 20 ps in the transistor loop, so a sum of 360 ps would put every
* output's breakpoint on that lattice. Past 3.8 us the summed time would then fall a few
* rounding units short of the breakpoint, beyond ngspice's least step, and the
* sliver of a step that follows would stop the run. 363 ps is a whole number of none of
* the benches' bounds (20, 50 and 250 ps), nor 30 ps more than one of 20 ps, where
* the steps of 2, 4, 8 and 16 ps after a breakpoint end (note loop-search-timestep).

* input bridges
ain [ %vd(ref_clk vss) %vd(fb_clk vss) %vd(rst_n vss) %vd(enable vss) %vd(mode3 vss)
+     %vd(mode2 vss) %vd(mode1 vss) %vd(mode0 vss) %vd(addr3 vss) %vd(addr2 vss)
+     %vd(addr1 vss) %vd(addr0 vss) %vd(wdata7 vss) %vd(wdata6 vss) %vd(wdata5 vss)
+     %vd(wdata4 vss) %vd(wdata3 vss) %vd(wdata2 vss) %vd(wdata1 vss) %vd(wdata0 vss)
+     %vd(we vss) %vd(perr vss) %vd(vlo vss) %vd(vhi vss)
+    ] [ d_ref_clk d_fb_clk d_rst_n d_enable d_mode3 d_mode2 d_mode1 d_mode0 d_addr3
+     d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2
+     d_wdata1 d_wdata0 d_we d_perr d_vlo d_vhi ] ctrl_adc
.model ctrl_adc adc_bridge (in_low={vdd_level/2} in_high={vdd_level/2}
+ rise_delay={t_in} fall_delay={t_in})

* The library is opened relative to the working directory, so decks that
* use this subcircuit run from the repository root.
acore [ d_ref_clk d_fb_clk d_rst_n d_enable d_mode3 d_mode2 d_mode1 d_mode0 d_addr3
+       d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2
+       d_wdata1 d_wdata0 d_we d_perr d_vlo d_vhi
+       ] [ q_rdata7 q_rdata6 q_rdata5 q_rdata4 q_rdata3 q_rdata2 q_rdata1 q_rdata0
+       q_band5 q_band4 q_band3 q_band2 q_band1 q_band0 q_p3 q_p2 q_p1 q_p0 q_icp2
+       q_icp1 q_icp0 q_div_rst q_pfd_clr q_hold q_en q_lock q_lol q_cal_fail ] ctrl_core
.model ctrl_core d_cosim (simulation="build/cosim/donar_ctrl_cosim.so"
+ delay={t_clk_q})

* output bridges
aout [ q_rdata7 q_rdata6 q_rdata5 q_rdata4 q_rdata3 q_rdata2 q_rdata1 q_rdata0 q_band5
+      q_band4 q_band3 q_band2 q_band1 q_band0 q_p3 q_p2 q_p1 q_p0 q_icp2 q_icp1 q_icp0
+      q_div_rst q_pfd_clr q_hold q_en q_lock q_lol q_cal_fail
+     ] [ %vd(rdata7 vss) %vd(rdata6 vss) %vd(rdata5 vss) %vd(rdata4 vss)
+      %vd(rdata3 vss) %vd(rdata2 vss) %vd(rdata1 vss) %vd(rdata0 vss) %vd(band5 vss)
+      %vd(band4 vss) %vd(band3 vss) %vd(band2 vss) %vd(band1 vss) %vd(band0 vss)
+      %vd(p3 vss) %vd(p2 vss) %vd(p1 vss) %vd(p0 vss) %vd(icp2 vss) %vd(icp1 vss)
+      %vd(icp0 vss) %vd(div_rst vss) %vd(pfd_clr vss) %vd(hold vss) %vd(en vss)
+      %vd(lock vss) %vd(lol vss) %vd(cal_fail vss) ] ctrl_dac
.model ctrl_dac dac_bridge (out_low=0 out_high={vdd_level} out_undef={vdd_level/2}
+ input_load=1f t_rise={t_edge} t_fall={t_edge})

.ends donar_ctrl_cosim
