# DONAR behavioural model

## 1 Design

The behavioural model `donar_pll_model` (model/donar_pll_model.sp) stands in for the transistor top donar_pll and has exactly its ports, so a testbench or the control logic drives either one alike. It runs in ngspice. The oscillator, the pump with its filter, the bias start-up and the window comparators are Verilog-A modules compiled by OpenVAF (`make osdi`), and the detector and divider are XSPICE digital models.

The oscillator integrates its frequency into a phase node that counts cycles and is never wrapped, and shapes both outputs as vdd/2 (1 ± tanh(k sin 2πφ)). The frequency follows the ring's tail reference current,

    I    = bias (i_base + code i_lsb + code^2 i_bow + gm (vctrl - vmid) + gm2 (vctrl - vmid)^2)
    f    = f_unit exp((alpha + kappa L) L),   L = ln(I / i_unit)
    iref = beta0 I

where code is band[5:0] and i_unit is 100 uA. This is a power law whose exponent falls as the current rises (kappa is negative), because the ring gains less frequency per unit of current at its fast end. iref is a current sourced out of the oscillator into the pump, which sinks it through a 1 kOhm sense resistor. The pump's up and down currents are (12 + icp)/16 of iref, each times its own gain and slope over vctrl, and fall off softly within 0.1 V of either rail. R connects vctrl to the C1 node, and C2 and the conductance g2 (to vmid) sit on vctrl. C2 and g2 stand for every block on vctrl, not for a drawn capacitor: donar_lpf has none, and the node's ripple pole comes from the pump's dummy buffer input, the core's V2I input, vmon and wiring. hold ties both nodes to vmid through `ron`, and C1 is a true state behind R, so its charge carries across a change of mode.

The bias state rises from 0 to 1 with a first-order time constant `tau` after en is asserted, and the oscillator current and vmid are scaled by it. With en low the oscillator idles at 10 MHz and iref carries no current.

The detector is a tristate pair of flip-flops whose reset is the AND of both outputs, delayed by `t_reset`, ORed with pfd_clr. Its dn side answers `skew` sooner than its up side, which stands for the switching charge that the transistor pump leaves on every aligned comparison on top of its dc currents, and which sets the loop's static phase offset. perr is made as in donar_pfd. A late flag samples the up output delayed by `window` on the rising dn output, an early flag does the reverse, and their OR is latched on the falling reference edge, so perr is held from one reference fall to the next. The divider is a down counter loaded with N from p[3:0]. While div_rst is high the count is loaded and fb is held low, so the first fb edge after release follows the Nth clock edge. vlo and vhi are set while vctrl is below `v_low` or above `v_high`.

## 2 Ports and blocks

The top has the ports of donar_pll, in the same order.

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 100 MHz reference |
| clk_out | out | oscillator output, rail to rail |
| fb | out | divider output, which clocks the detector and fb_clk of the logic |
| perr | out | phase error wider than the window, held per comparison |
| vlo, vhi | out | vctrl below v_low, above v_high |
| vctrl | inout | loop filter node |
| band5 to band0 | in | band code |
| p3 to p0 | in | divide ratio N, 6 to 10 |
| icp2 to icp0 | in | pump trim, (12 + icp)/16 of iref |
| hold | in | ties vctrl and C1 to vmid |
| div_rst, pfd_clr | in | divider restart and detector clear |
| en | in | bias enable |
| vdd, vss | supply | not used by the model, which takes its levels from `donar_vdd` |

The model is built from the blocks below.

| Block | File | Parameters |
|---|---|---|
| donar_vco | donar_vco.va | i_base, i_lsb, i_bow, gm, gm2, f_unit, alpha, kappa, beta0 |
| donar_pump | donar_pump.va | up_gain, up_slope, dn_gain, dn_slope, r, c1, c2, g2, ron |
| donar_bias | donar_bias.va | tau, vmid0 |
| donar_vmon | donar_vmon.va | v_low, v_high |
| donar_pfd_beh | donar_pfd.sp | t_clk, skew, t_reset, window |
| donar_div_beh | donar_div.sp | t_clk |

## 3 Fit

Every parameter is a global `.param` named `donar_*`. model/donar_pll_model.param holds the fit at tt, written by donar/fit.py, and the model includes it, so the model runs without a fit. The model bench writes a file of the same form for its own corner, and a deck that includes that file after the model takes its values, because ngspice keeps the last definition of a parameter.

The fit runs one ngspice run for each block on the corner's netlists, each block loaded by its next stage. The table lists what each run measures.

| Block | Run | Parameters |
|---|---|---|
| donar_bias | en step through 50 Ohm, 500 ns, consumer diodes | tau (2% settling over ln 50), vmid, v_low, v_high, and the oscillator's bias current for the next run |
| donar_osc | donar.vco.simulate at codes 0 to 63 in steps of 9 at vdd/3, vdd/2 and 2vdd/3, and codes 9, 36 and 63 at 0.5 and 1.3 V, with iref and fed with donar_bias's current | i_base, i_lsb, i_bow, gm, gm2 (least squares on iref), f_unit, alpha, kappa (log f against log I) |
| vctrl node | ac runs from 100 kHz to 200 MHz of vctrl with donar_cp (idle), donar_osc, donar_vmon and donar_lpf attached, fed by donar_bias, at the 1.0 GHz code with vctrl at v_low, vmid and v_high | r, c1, c2, g2 (one least-squares fit of G + jwC2 + jwC1/(1 + jwRC1) to the three runs from 300 kHz to 60 MHz, each point weighed by its own magnitude) |
| donar_cp | operating points with up or dn on, vctrl forced from 0.5 to 1.3 V, icp 3 and 5, iref 40, 100 and 160 uA, and hold on | up and dn gain and slope, ron (with the node's r) |
| donar_pfd | aligned edges and fb late by 60 to 300 ps, pump as load with vctrl forced to vdd/2 and iref at the 1.0 GHz lock point | t_clk, t_reset, window, and skew from the pump's net charge over the aligned comparisons and the pump's gains |
| donar_outbuf, donar_div | 0.7 V differential sine at 1 GHz into the buffer, restart at N = 10, detector as load | t_clk (from the oscillator's crossing to fb) |

beta0 is kept at the schematic's mirror ratio (2). It only scales the model's inner current, because the fit works from iref. The bench also prints the largest residual of each fit (fit_f_pct, fit_iref_pct, fit_kvco_pct, fit_node_pct, fit_pump_pct) and refits the band law to codes 0, 16, 32, 48 and 63 at vmid at the other end of the temperature range (-40 C for a hot corner, 125 C otherwise), with the bias block's current at that temperature.

## 4 Model bench

The command bench `model` (python3 -m donar.model, every block in its cell list) fits the model at the corner and runs it. The runs are listed below.

| Figure | Run |
|---|---|
| cold_lock_ns | Reset released at 20 ns with the logic co-simulated through donar_ctrl_cosim (`make cosim`), at each N from 6 to 10, to the last of 16 reference edges with the error within 50 ps. The worst N is printed. |
| relock_ns | A mode change written to the logic's timing (taken on the fourth reference edge, then 7 cycles of hold, div_rst and pfd_clr), from the old mode's lock point with vctrl and C1 there. Every ordered pair from the codes the logic stored at cold start, at four release phases a quarter of an oscillator period apart; N = 6 and 7 released a code above and below the stored one; every pair from codes calibrated at the other temperature extreme and shifted as the tracker would shift them. The worst is printed, with each pair. |
| bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg | Fitted linear loop (pump, filter, oscillator and a delay of half a reference period) locked at each N, with vctrl at vdd/3, vdd/2 and 2vdd/3 of the bias ladder and at the lock points of the searched code and its neighbours, at icp 3, 4 and 5 |
| node_c2_ff, node_c2_error_pct, node_g2_us, node_phase_margin_deg | An ac run of the vctrl node, as in the fit, at the lock point of the least phase margin (its N, code, vctrl and icp), fitted alone. node_c2_error_pct is the model's C2 over the node's, less one, and node_phase_margin_deg the linear loop's margin there with the node's own R, C1, C2 and g2. |
| step_settle_ns, step_overshoot_pct | 1 ns reference phase step at N = 10 in the model, against the linear loop's step (step_linear_*) |
| jitter_ps | donar.jitter.estimate at the N = 10 code, whose oscillator and pump noise is shaped by the fitted open loop at that code's lock point. Its other figures are printed with the prefix jitter_. |

Relock is counted from the write of the new mode, and cold start from the release of reset. A case that does not lock within its run prints the run length and says so. The runs use trap with a 250 ps step bound, and the oscillator bounds the step so that a time point falls within 1 ps after every output crossing, because an adc_bridge sees an edge only at the next time point. The reference has a corner 1 ps after each crossing for the same reason.

donar.model.phase_step runs the same 1 ns step from any fit, code and vctrl, so that the loop bench can compare the model with the transistor loop.

## 5 Results

The figures below come from the model fitted to the schematic blocks at each corner, from `signoff sim signoff/donar.toml model --corner X` (no mismatch samples).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Cold-start lock, worst N | 2160 ns | 2250 ns | 2110 ns | 3000 ns |
| Relock, 20 pairs from the stored codes | 605 ns | 715 ns | 585 ns | 800 ns |
| Relock a code off at N = 6 and 7 | 625 ns | 805 ns | 725 ns | 800 ns |
| Relock from codes of the other temperature extreme | 605 ns | 855 ns | 715 ns | 800 ns |
| Least bandwidth | 4.52 MHz | 4.10 MHz | 4.94 MHz | 2.5 MHz |
| Greatest bandwidth | 6.83 MHz | 5.97 MHz | 7.27 MHz | 10 MHz |
| Least phase margin | 54.9 deg | 58.0 deg | 50.6 deg | 50 deg |
| Icp Kvco / N | 1.72 to 2.58 | 1.36 to 1.94 | 2.12 to 3.19 | mA MHz/V |
| Step at N = 10, settling to 50 ps, model and linear | 310, 330 ns | 350, 400 ns | 280, 280 ns | |
| Step at N = 10, overshoot, model and linear | 20.0, 23.7% | 15.3, 21.2% | 24.4, 27.5% | |
| Static phase error at N = 10 | +14 ps | +38 ps | +12 ps | |
| Random jitter, 10 kHz to 50 MHz at 1.0 GHz (estimate) | 33.0 ps | 32.5 ps | 32.9 ps | 12 ps |
| Largest fit residual of f, iref, pump | 0.40, 0.63, 0.83% | 1.0, 2.0, 0.99% | 1.0, 0.97, 0.87% | |
| CPU of the bench, jitter estimate included | 277 s | 268 s | 288 s | |

The relock misses at ss_hot are described in doc/notes/model-relock-offset.md. The linear loop has no static offset, so its overshoot, taken against zero, reads above the model's by about the model's offset over the 1 ns step. The jitter estimate is dominated by the bias (60 to 72% of the variance), the band DAC (14%) and the tail mirror (11 to 20%).

## 6 Running it

The Verilog-A modules must be loaded before the netlist is read. From the repository root:

```
make osdi
ngspice -b -D wavefile=build/loop_waves.txt model/loop.sp
```

A deck of its own loads them with `pre_osdi` lines in a `.control` section, with paths that are absolute or relative to the folder ngspice runs in:

```
.control
pre_osdi build/osdi/donar_bias.osdi
pre_osdi build/osdi/donar_vco.osdi
pre_osdi build/osdi/donar_pump.osdi
pre_osdi build/osdi/donar_vmon.osdi
.endc
.include model/donar_pll_model.sp
```

Use `method=trap` and a step bound of about a quarter of an oscillator period. A capacitor on clk_out makes the step control follow every output edge and costs about five times the CPU, and the model needs no load there. `loop.sp` locks the model at N = 10 with code 20, releases hold and the divider at 100 ns and delays the reference by 1 ns at 1.2 us. It writes time, v(ref), v(fb) and v(vctrl) to the file named by `wavefile`.

## 7 Limitations

The model has no noise, mismatch, leakage or charge sharing. The pump's gain does not depend on the level of iref (the fit residual includes that error). The oscillator's band law is one smooth function of the tail current, so a DAC with a faulty bit (such as the planted dac_msb_half fault) is fitted badly rather than reproduced. The bias start-up is first order, and vmid follows it. The relock runs emulate the logic's mode latency and hold rather than co-simulating it. One co-simulated relock at ss_hot (N = 7 to 6) placed hold and the release within 0.1 ns of the emulation.
