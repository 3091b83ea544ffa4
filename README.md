# DONAR

DONAR is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by N = 6
to 10 and drives the clock spine of a DDR PHY at 600 MHz to 1.0 GHz, rail to rail into 60 fF. It
relocks between modes in under a microsecond from band codes that it calibrates itself.

The oscillator is a three-stage multi-loop differential ring. Its tail current comes from a 6-bit
band DAC and a V2I converter referenced to vmid, so the loop only trims the frequency within a band.
vmid comes from a buffer in donar_bias, fed by a divider of its own, so that the pump's hold
buffer and the window comparators do not move it. The comparators of donar_vmon flag vctrl below
vdd/3 and above 2 vdd/3 (0.6 V and 1.2 V at 1.8 V), taps of a ladder across the supply.
The pump current is a cascoded copy of the ring's tail reference current (iref), so the loop's
crossover, beta alpha gm R fref / 2 pi, does not depend on N, band or process, and one pump trim
(icp) serves every mode. The control logic, donar_ctrl, brings the loop up, searches the band of
each ratio by a race of 16 reference edges against 16 feedback edges, watches lock and keeps the
band centred while the loop runs.

Every analog block is a transistor-level xschem schematic on the SKY130 kit, the PLL top is
hand-written SPICE, and the logic is synthesisable SystemVerilog for sky130_fd_sc_hd. The oscillator
core, donar_osc (the three delay cells, the band DAC, the V2I and the iref copy), is drawn in Magic,
and every bench simulates its extracted netlist. The other blocks are simulated from their
schematics with estimated wire loads.

## 1 Block diagram

The loop, its logic and its control nets are shown below.

```
             +--------------------------------- donar_ctrl (ref_clk, fb_clk) ---------------------------------+
             | en  hold  icp[2:0]   band[5:0]   p[3:0]  div_rst  pfd_clr  <- perr, vlo, vhi    lock lol cal_fail |
             +---+----+------+-----------+----------+-------+--------+-------------------------------------------+
                 |    |      |           |          |       |        |
ref_in ----------|----|------|-----------|----------|-------|--> donar_pfd --up/dn--> donar_cp --> donar_lpf --vctrl--+
                 |    |      |           |          |       |      ^ fb    | perr       ^  ^ iref  (R, C1)            |
                 |    +------|-----------|----------|-------|------|-------|------------+  |                         |
                 |           +-----------|----------|-------|------|-------|---------------+                         |
                 |                       v          v       v      |       |                                         |
                 |              donar_osc (ring, DAC, V2I) <-------|-------|-------------- vctrl ---------------------+
                 |                  | outp/outn      iref          |       |
                 |                  v                              |       |
                 |       donar_outbuf ---> clk_out (60 fF)         |       |
                 |       donar_outbuf ---> donar_div (/N, rst) ----+       |
                 v
             donar_bias: tail, buffer, pump and window currents, vmid, vdd/3 and 2 vdd/3 references
             donar_vmon: vctrl against vdd/3 and 2 vdd/3 (vlo, vhi) ---------------------------> donar_ctrl
```

The transistor top, spice/donar_pll.spice, holds the analog blocks, and every net between it and
donar_ctrl is one of its ports (fb included). In the closed transistor loop (bench loop) donar_ctrl
runs through ngspice's d_cosim with Verilator, clocked by ref_in and the top's fb port. It starts from a stored band code, releases the divider and the detector and
runs its lock detector; hold and en come from donar_ctrl too, so the bias starts on the logic's en and
the hold switches open with div_rst and pfd_clr on one reference edge. `make search` runs the same
loop from reset through the logic's band searches (note loop-search-timestep), and through the
model's slowest relock pair from stored codes (note loop-relock-pair).
The logic bench runs donar_ctrl around the behavioural model (section 3).

## 2 Power-up sequence and registers

The power-up sequence runs from the release of reset as follows. One cycle is a reference period
of 10 ns.

| Step | Outputs | Length | Next |
|---|---|---|---|
| Reset | en 0, hold 1, div_rst 1, pfd_clr 1, lock 0, lol 0, cal_fail 0, band 0, p 10, icp 4 | while rst_n is low, then two reference edges | Off |
| Off | en 0, hold 1, div_rst 1, pfd_clr 1 | until enable is high and a mode of 6 to 10 has been read | Bias wait |
| Bias wait | en 1, hold 1, div_rst 1, pfd_clr 1 | 20 cycles (200 ns) | Hold settle |
| Hold settle | hold 1, band at the stored code | 6 cycles (60 ns) | Release when the code is valid, else Band search |
| Band search | hold 1, pfd_clr 1, div_rst released once a window | 7 windows of 19 cycles (1.33 us), 6 at code 63 | Release |
| Release | band at the stored code for one cycle, then div_rst, pfd_clr and hold fall on one reference edge | 1 cycle | Lock wait |
| Lock wait | loop closed | until perr reads clear at 32 edges in a row, at most 160 cycles | Locked |
| Locked | lock 1, tracker active | until a loss of lock, a new mode or enable low | |

A new mode loads its stored code and repeats the hold settle and the release; a mode without a
valid code is searched first. A lock wait that times out, or a loss of lock, clears the code of the
mode and searches again. A search that ends at code 0 or 63 still releases the loop, and raises
cal_fail only if the loop then sits outside the vctrl window. The DONAR control logic document
(doc/logic.md) gives the ports, the search, the lock detector, the tracker and the watchdog.

The register map is given below. Writes are sampled on the rising reference edge, and rdata shows
the register addressed at the previous edge. Addresses 3 to 5 and 11 to 15 read 0.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | [2:0] icp, the same in every mode | read, write | 0x04 |
| 0x1 | MODE | [3:0] ratio in use, [7] mode refused | read | 0x0A |
| 0x2 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] en, [4] hold, [5] search, [6] ramp, [7] lost | read | 0x10 |
| 0x6 to 0xA | BAND6 to BAND10 | [5:0] band code of N = address, [7] valid | read, write | 0x00 |

## 3 Results

The figures of this section come from one clean-clone CI run, named in each table: `.ci/run`,
that is `make check` with `signoff run` on both configurations, on the 8 cores of this machine.
donar_osc is simulated from its extracted layout (Magic, capacitance only, parallel fingers merged)
in every bench that holds it, and every other block from its schematic with junction areas and
estimated wire loads. In the Source column, extracted means a bench that holds the drawn core,
schematic a bench of schematic blocks alone, and model the behavioural loop fitted to those
benches at the corner. tt is 1.8 V and 27 C, ss_hot 1.71 V and 125 C, ff_cold 1.89 V and -40 C.
A sampled row gives the range over its mismatch samples. The tables between the markers are
generated from the run's folder by doc/readme_tables.py (`make readme`), and the datasheet
(doc/datasheet.rst, section 6) gives every row with its sign-off status, generated from the same
run by `make datasheet`.

<!-- readme_tables results start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The rows of the specification's locked limits gave the figures below (the clean-clone CI run at 0dfae5c).

| Row | Condition | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| lock_typical | Greatest phase error over the last 16 reference cycles, closed loop at 1.0 GHz (transistors) | 0.359 | not a corner of the row | not a corner of the row | at most 50 ps | extracted core, schematics |
| lock_corners | Greatest phase error over the last 16 reference cycles, closed loop at 1.0 GHz (transistors) | 0.359 | 16.23 | 7.022 | at most 50 ps | extracted core, schematics |
| power | Supply power in lock at 1.0 GHz (transistor loop run) | 5.731 | not a corner of the row | not a corner of the row | at most 10 mW | extracted core, schematics |
| model_settling | Model against transistors, settling time after a reference phase step | 10 | 6.667 | 16 | at most 20 % | extracted core, schematics |
| model_overshoot | Model against transistors, overshoot after a reference phase step | 16.64 | 14.57 | 27.56, not met | at most 20 % | extracted core, schematics |
| cold_start_lock | Reset through band search to phase error held within 50 ps for 16 reference cycles (model) | 2100 | 2200 | 2080 | at most 3000 ns | model |
| relock | Worst relock between any two ratios from the stored band code, same criterion (model) | 625 | 755 | 615 | at most 800 ns | model |
| bandwidth_low | Least loop bandwidth over every mode and band (model) | 5.55 | 4.823 | 6.014 | at least 2.5 MHz | model |
| bandwidth_high | Greatest loop bandwidth over every mode and band (model) | 8.576 | 7.718 | 9.102 | at most 10 MHz | model |
| phase_margin | Least phase margin over every mode and band (model) | 60 | 63.35 | 55.27 | at least 50 deg | model |
| jitter | Integrated random jitter, 10 kHz to 50 MHz at 1.0 GHz, estimated from impulse sensitivity and .noise (model) | 7.346 | 6.08 | 8.585 | at most 12 ps | model |
| jitter_stretch | Stretch: integrated random jitter, 10 kHz to 50 MHz at 1.0 GHz (model) | 7.346 | 6.08 | 8.585, not met | at most 8 (stretch) ps | model |
| range_low | Lowest output frequency of the lowest band (transistors) | 297.9 | 297.1 | 291.7 | at most 600 MHz | extracted core, schematics |
| range_high | Highest output frequency of the highest band (transistors) | 1503 | 1247 | 1806 | at least 1000 MHz | extracted core, schematics |
| band_overlap | Least overlap of adjacent bands, in percent of a band's span (transistors) | 84.6 | 82.35 | 85.3 | at least 10 % | extracted core, schematics |
| reference_spur | Reference spur at 1.0 GHz from the detector and pump bench with the oscillator's gain (transistors) | -80.8 to -65.7 (8 samples) | -99.15 to -64.9 (8 samples) | -77.71 to -60.95 (8 samples) | at most -35 dBc | extracted core, schematics |
| duty_cycle | Output duty cycle at 1.0 GHz, untrimmed, oscillator and buffer (transistors) | 47.72 to 50.95 (10 samples) | 49.15 to 51.66 (10 samples) | 46.47 to 50.64 (10 samples) | at least 45, at most 55 % | extracted core, schematics |
| supply_ripple_jitter | Stretch: period jitter at 1.0 GHz with 18 mV of 20 MHz supply ripple, open loop (transistors) | 11.36 | 12.59 | 13.45 | at most 40 (stretch) ps | extracted core, schematics |
| quadrature_error | Greatest magnitude of the I to Q phase error from 90 degrees at 1.0 GHz, rising and falling edges, after the pair's calibration, into 60 fF each (transistors) | not measured (pending) | not measured (pending) | not measured (pending) | at most 3 deg | quad |
| quadrature_error_stretch | Stretch: I to Q phase error from 90 degrees at 1.0 GHz after calibration (transistors) | not measured (pending) | not measured (pending) | not measured (pending) | at most 1.5 (stretch) deg | quad |
| quadrature_duty_i | Duty cycle of clk_i at 1.0 GHz into 60 fF, untrimmed (transistors) | not measured (pending) | not measured (pending) | not measured (pending) | at least 45, at most 55 % | quad |
| quadrature_duty_q | Duty cycle of clk_q at 1.0 GHz into 60 fF, untrimmed (transistors) | not measured (pending) | not measured (pending) | not measured (pending) | at least 45, at most 55 % | quad |

The rows of benches that simulate no corner gave the figures below (the clean-clone CI run at 0dfae5c).

| Row | Condition | Figure | Limit | Source |
|---|---|---|---|---|
| logic_bench | Failed checks of the self-checking logic bench | 0 | at most 0 | logic bench |
| logic_reset | Outputs unknown after reset in Icarus | 0 | at most 0 | logic bench |
| logic_setup_slow | Worst setup slack at the slow corner, routed, 5% derate | 0.243 ns | at least 0 | OpenROAD flow |
| logic_hold_slow | Worst hold slack at the slow corner, routed, 5% derate | 0.532 ns | at least 0 | OpenROAD flow |
| logic_setup_fast | Worst setup slack at the fast corner, routed, 5% derate | 2.035 ns | at least 0 | OpenROAD flow |
| logic_hold_fast | Worst hold slack at the fast corner, routed, 5% derate | 0.128 ns | at least 0 | OpenROAD flow |
| logic_route | Routing design rule violations of the logic | 0 | at most 0 | OpenROAD flow |
| logic_antenna | Antenna violations of the routed logic | 0 | at most 0 | OpenROAD flow |

The project's own rows on the blocks gave the figures below (the clean-clone CI run at 0dfae5c).

| Row | Condition | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| outbuf_duty | Buffer duty cycle at 1.0 GHz, 0.5 Vpp sine input, 60 fF (schematic) | 49.79 | 50.56 | 49.11 | at least 47, at most 53 % | schematic |
| outbuf_duty_small | Buffer duty cycle at 1.25 GHz, 0.3 Vpp input, 60 fF (schematic) | 50.36 | 51.47 | 49.35 | at least 47, at most 53 % | schematic |
| outbuf_swing | Buffer output swing over vdd at 1.25 GHz, 0.3 Vpp input (schematic) | 104.4 | 104.1 | 104 | at least 95 % | schematic |
| vmon_trip_low | Low window comparator trip point against an ideal 0.6 V reference, worst direction (schematic) | -5.968 | 6.358 | -5.846 | at least -20, at most 20 mV | schematic |
| vmon_trip_high | High window comparator trip point against an ideal 1.2 V reference, worst direction (schematic) | -8.507 | -9.017 | -7.661 | at least -20, at most 20 mV | schematic |
| bias_settle | Bias currents within 2% and vmid within 5 mV after en, real loads (schematic) | 95 | 125 | 70.5 | at most 200 ns | schematic |
| bias_vmid | vmid from the ladder (schematic) | 900.5 | 856.6 | 943.5 | at least 850, at most 950 mV | schematic |
| bias_current | Mean bias output current (schematic) | 19.99 | 20.96 | 20.17 | at least 17, at most 23 uA | schematic |
| hold_vctrl | vctrl from the settled vmid of donar_bias 70 ns after hold rises, worst of 0.6 V and 1.2 V starts and a 0 V start at 100 ns (schematic) | 1.229 | 1.51 | 0.4013 | at most 5 mV | schematic |
| hold_c1 | C1 node from the settled vmid of donar_bias 70 ns after hold rises, worst of 0.6 V and 1.2 V starts and a 0 V start at 100 ns (schematic) | 1.239 | 1.523 | 0.3941 | at most 5 mV | schematic |
| pump_up_current | Worst up current error from (12 + icp)/16 iref, iref 30 to 190 uA, vctrl vdd/3 to 2vdd/3 (schematic) | 2.354 | 2.958 | 2.018 | at most 5 % | schematic |
| pump_dn_current | Worst down current error from (12 + icp)/16 iref, iref 30 to 190 uA, vctrl vdd/3 to 2vdd/3 (schematic) | 1.583 | 2.413 | 2.448 | at most 5 % | schematic |
| pump_dummy | Worst dummy node distance from vctrl over 3 ns up and dn pulses, iref 30 to 190 uA (schematic) | 22.87 | 22.37 | 23.52 | at most 30 mV | schematic |
| pump_aligned_charge | Net charge into vctrl per aligned comparison, donar_pfd driving, iref 100 uA, vctrl vdd/2 (schematic) | -0.3761 | 0.4856 | -1.126 | at least -2, at most 2 fC | schematic |
| perr_flag | Wrong perr samples with fb 500 ps early and late, 50 ps early and late, aligned (schematic) | 0 | 0 | 0 | at most 0 | schematic |
| pfd_clear | up or dn seen high while clr is asserted (schematic) | 0 | 0 | 0 | at most 0 | schematic |
| pfd_reset_pulse | Aligned up and dn pulse width, the reset delay that removes the dead zone (schematic) | 251.5 | 364.8 | 180.9 | at least 100, at most 400 ps | schematic |
| pfd_skew | up and dn pulse width mismatch when aligned (schematic) | 0.0455 | 0.0207 | 0.045 | at most 5 ps | schematic |
| divider_ratio | Ratios of 6 to 10 whose steady period is not N clock periods at 1.0 GHz (schematic) | 0 | 0 | 0 | at most 0 | schematic |
| divider_restart | Ratios whose first fb edge after rst is not caused by the Nth clock edge (schematic) | 0 | 0 | 0 | at most 0 | schematic |
| divider_speed | Divide by 10 correct with a 1.5 GHz clock (schematic) | 1 | 1 | 1 | at least 1 | schematic |
| dac_msb_step | Band step from code 31 to 32 at vmid over the mean step of its neighbours, fed by donar_bias (extracted core) | 0.9987 | 1.113 | 0.8372 | at least 0.5, at most 1.5 LSB | extracted core, schematics |
| osc_settle | Oscillator frequency within 0.5% of its settled value after en, 1.0 GHz code, fed by donar_bias (schematic) | 115.5 | 170.7 | 75.95 | at most 200 ns | extracted core, schematics |
| kvco_flat_low | alpha gm (Kvco iref / f) at vctrl vdd/3 over its value at vmid, at the 1.0 GHz code (schematic) | 0.9036 | 0.9097 | 0.9165 | at least 0.75, at most 1.25 | extracted core, schematics |
| kvco_flat_high | alpha gm (Kvco iref / f) at vctrl 2vdd/3 over its value at vmid, at the 1.0 GHz code (schematic) | 1.025 | 1.022 | 1.018 | at least 0.75, at most 1.25 | extracted core, schematics |
| lock_drift | Mean phase error of the last 4 against the first 4 of the last 16 reference cycles, closed loop at 1.0 GHz (transistors) | 0.2224 | 1.221 | 0.006281 | at most 10 ps | extracted core, schematics |
| vmid_release_area | Area of vmid's excursion from its settled value over the 100 ns after the release (transistors) | 0.04154 | 0.05869 | 0.03004 | at most 0.1 V ns | extracted core, schematics |
| phase_margin_corners | Least phase margin over every mode, band and icp trim, filter fitted from the whole vctrl node (model) | 60 | 63.35 | 55.27 | at least 55 deg | model |
| node_c2 | Model C2 against the C2 fitted to the vctrl node at the least-margin lock point, every block attached (transistors) | -7.576 | -5.461 | -8.663 | at least -10, at most 10 % | model |
| relock_held | Worst relock of every pair, step-off and other-temperature case, no slower than before the filter change (model) | 625 | 755 | 615 | at most 765 ns | model |
| fit_bandwidth_high | Greatest loop bandwidth of the fitted linear loop over every mode, band and icp trim (model) | 8.576 | 7.718 | 9.102 | at most 10 MHz | extracted core, schematics |

The drawn core's own configuration gave the figure below (the clean-clone CI run at 0dfae5c).

| Row | Condition | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| osc_range_high | Highest frequency of the highest band at vctrl 1.3 V, extracted core loaded by both output buffers' inputs | 1517 | 1259 | 1824 | at least 1000 MHz | extracted |
<!-- readme_tables results end -->

<!-- readme_tables summary start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

In the clean-clone CI run at 0dfae5c, signoff/donar_osc.toml ended SIGNOFF PASS and signoff/donar.toml SIGNOFF OPEN. Its checks gave the items below.

| Configuration | Check | Status | Items passed | Open (pending) | Failed |
|---|---|---|---|---|---|
| donar_osc | lock | pass | 2 of 2 | none | none |
| donar_osc | drc | pass | 1 of 1 | none | none |
| donar_osc | lvs | pass | 2 of 2 | none | none |
| donar_osc | pex | pass | 1 of 1 | none | none |
| donar_osc | lef | n/a | 0 of 0 | none | none |
| donar_osc | spec | pass | 2 of 2 | none | none |
| donar_osc | rebuilt | n/a | 0 of 0 | none | none |
| donar_osc | goals | n/a | 0 of 0 | none | none |
| donar_osc | faults | pass | 1 of 1 | none | none |
| donar | lock | pass | 2 of 2 | none | none |
| donar | logic | n/a | 0 of 0 | none | none |
| donar | liberty | n/a | 0 of 0 | none | none |
| donar | arcs | n/a | 0 of 0 | none | none |
| donar | reference | n/a | 0 of 0 | none | none |
| donar | spec | open | 54 of 58 | model_overshoot, quadrature_error, quadrature_duty_i, quadrature_duty_q | none |
| donar | rebuilt | n/a | 0 of 0 | none | none |
| donar | goals | n/a | 0 of 0 | none | none |
| donar | faults | pass | 3 of 3 | none | none |

In the closed transistor loop donar_ctrl asserted lock 540 ns at tt, 630 ns at ss_hot, 530 ns at ff_cold after the first reference rise after its release (loop bench, extracted core and schematic blocks).
<!-- readme_tables summary end -->

The faults planted by tests/faults are each aimed at one row: dac_msb_half at dac_msb_step (note
fault-dac-step), race_inverted at logic_bench, v2i_resistor at fit_bandwidth_high of the short
loopfit bench (note fault-v2i-short-bench), and layout_contact at the lvs of
`signoff/donar_osc.toml`.

### 3.1 Drawn oscillator core

The core is drawn by layout/donar_osc.tcl from the kit's device generators: the three delay cells
identical and in a row, each ring node on one metal3 track of the same length across the row, the
tail mirror and the three tails in a common-centroid array with dummies, the band DAC's 81 units in
a common-centroid array with a ring of dummies, and the V2I resistor and its replica interdigitated
between dummy segments (note osc-layout).

<!-- readme_tables core start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The drawn core's configuration reported the figures below (the clean-clone CI run at 0dfae5c).

| Figure | Value |
|---|---|
| donar_osc.area_um2 | 2.575e+04 |
| donar_osc.wiring_fF | 2080 |
| spec.osc_range_high | 1259 |
<!-- readme_tables core end -->

Each ring node carries 28.5 to 32.4 fF of wiring, in the run of the core's checks recorded in note
osc-layout, section 5.

Magic extracts every finger as a device, which made the benches four to five times slower, so
signoff/donar.toml simulates the extraction with parallel fingers merged (note
osc-extracted-fingers). The layout is plotted in doc/img/donar_osc_layout.png.

### 3.2 Logic through the OpenROAD flow

donar_ctrl goes through OpenROAD-flow-scripts' stock flow for sky130hd by flow/run.sh and the design
folder flow/donar_ctrl (notes flow-donar-ctrl and flow-setup-slow). The reference clock is
constrained at 100 MHz and fb at 3.1 ns, its fastest during the band search, with the crossings
between them bounded. The flow bench's rows are in the table of rows without a corner above, and its other figures
follow (routed layout, parasitics from OpenRCX, 5% derate).

<!-- readme_tables flow start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The flow bench printed the figures below (the clean-clone CI run at 0dfae5c).

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 0.243 |
| hold_slack_slow_ns | 0.532 |
| setup_slack_fast_ns | 2.035 |
| hold_slack_fast_ns | 0.128 |
| drc_violations | 0 |
| antenna_violations | 0 |
| antenna_pins | 0 |
| area_um2 | 6.203e+04 |
| cell_area_um2 | 25518 |
| power_default_mw | 3.153 |
| power_lock_mw | 0.5651 |
| wall_s | 837.2 |
| cpu_s | 832.3 |

With the analog blocks' 5.73 mW (power row at tt, transistor loop) and the logic's 0.565 mW in lock, the IP draws 6.30 mW at tt and 1.0 GHz (the clean-clone CI run at 0dfae5c).
<!-- readme_tables flow end -->

The logic's power in lock (power_lock_mw) is computed from the switching of a gate-level simulation of the routed netlist through a lock at 1.0 GHz, read
by OpenSTA as a VCD (note logic-power). OpenSTA's default activity, which has every input toggle at a
tenth of its clock, gives the higher figure and is reported only.

### 3.3 Open items

`signoff/pending` holds the rows that three recorded attempts show out of reach, each with its best
figure and its note, and the rows of the quadrature pair, which is not built yet. The figures of
earlier runs and the attempts are in the notes named.

<!-- readme_tables open_items start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

Every row of `signoff/pending` is given below with the figure of the clean-clone CI run at 0dfae5c.

| Item | Figure in this run | Aim | Reason | Notes |
|---|---|---|---|---|
| jitter_stretch | 7.346 at tt, 6.08 at ss_hot, 8.585 at ff_cold ps | at most 8 ps | stretch aim of 8 ps missed at ff_cold: 8.46 ps there, 7.35 ps at tt and 6.09 ps at ss_hot (model, CI run at 3b86fd4; 8.43 ps at 7ddb075, filter fitted to the whole vctrl node, note loop-margin-node); three earlier attempts on the drawn core reached 8.35 ps at ff_cold, and the quieter core of the plan's next step aims at it (note jitter-reference-noise) | loop-margin-node, jitter-reference-noise |
| osc_phase_noise | -85.13 at tt dBc/Hz at 1 MHz | -94 dBc/Hz at 1 MHz (design review finding R14) | the drawn core gives -85.1 dBc/Hz at 1 MHz at tt (model, CI runs at 7ddb075 and 3b86fd4; -87.3 ss_hot, -83.5 ff_cold at 7ddb075) against the plan's -94 dBc/Hz target of review finding R14; three attempts, out of reach under the 10 mW power row, since it needs about 6.7 times the oscillator's current (note jitter-reference-noise) | jitter-reference-noise |
| crossing_bias_current | not in this run | see the reason | donar_bias gives 13.4 uA at ss_cold and 32.2 uA at ff_hot_low against 17 to 23 uA, and the best of three attempts (R1 of n-diffusion) gives 16.6 and 24.2 uA, bounded by the resistor's spread (note crossings) | crossings |
| crossing_loop_product | not in this run | see the reason | Icp Kvco / N is 1.31 for N = 6, 7 at ff_rc_high and 1.15 for N = 8 to 10 at ss_cold (vco bench fed by donar_bias, make crossings on d33d7d9), outside the plan's range after three attempts (note crossings) | crossings |
| loop_bench_cpu | 553 at tt, 570.4 at ss_hot, 752 at ff_cold CPU s | 600 CPU s a corner (design review finding R12) | the loop bench took 480, 471 and 576 CPU s at tt, ss_hot and ff_cold in the clean-clone CI run at 3b86fd4 on an idle machine but 571, 553 and 705 s in the one at fc18aa1 (same benches), 596, 561 and 754 s in the one at b130db4, which shared the machine with other simulations, 696, 653 and 740 s in the one at 93c7e9b, beside smaller builds, 676, 676 and 841 s in the one at 66a4b0d on an idle machine, and 553, 570 and 752 s in the one at 0dfae5c, also idle; ff_cold is not reliably within the 600 s of review finding R12, after the single run up to the release (note loop-single-run) and the fit timed from the corner speed (note ci-cpu, section 8); the logic's bridges still double its time a nanosecond (note ci-cpu) | loop-single-run, ci-cpu |
| ci_cpu_budget | 176 CPU min | 200 CPU minutes on 8 cores | the clean-clone CI runs at 3b86fd4 and fc18aa1 on an idle machine took 190 and 205 CPU minutes and 30 min 43 s and 32 min 50 s on 8 cores, against 200 CPU minutes; the run at b130db4 took 242 CPU minutes and 46 min 24 s while sharing the machine with other simulations, the one at 93c7e9b 251 CPU minutes and 40 min 12 s beside smaller builds, the one at 66a4b0d 242 CPU minutes and 37 min 34 s on an idle machine, and the one at 0dfae5c 176 CPU minutes and 26 min 50 s, also idle, with the same benches; after the attempts of note ci-cpu (shortened spur and duty benches, short fault benches, xtrtol, one run up to the release, the fit timed from the corner speed) the margin is within the runs' spread, so the budget is not shown met | ci-cpu, xtrtol |
| donar:spec:model_overshoot | 16.64 at tt, 14.57 at ss_hot, 27.56 at ff_cold % | at most 20 % | at ff_cold the transistor loop overshoots 11.28% after its 1 ns step against the model's 8.20% (error 27.3%; 17.0% at tt and 14.1% at ss_hot, met; signoff sim loop at the three corners at 25838d9 and the CI run at 3b86fd4, schematic blocks, extracted core) after three attempts (vmid buffer, model released as far from its lock point as the transistors, divider of its own for the buffer): in the first up pulse vctrl peaks at 1.211 V on transistors and 1.305 V in the model, so the node's capacitance or the pump's current rise above the lock point is not in the model; not traced (note loop-release-agreement) | loop-release-agreement |
| donar:spec:quadrature_error | not measured in this run | at most 3 deg | not built: the quadrature pair for the lanes is a later block with its own bench, and no circuit of it exists yet | none |
| donar:spec:quadrature_duty_i | not measured in this run | at least 45, at most 55 % | not built: the quadrature pair for the lanes is a later block with its own bench, and no circuit of it exists yet | none |
| donar:spec:quadrature_duty_q | not measured in this run | at least 45, at most 55 % | not built: the quadrature pair for the lanes is a later block with its own bench, and no circuit of it exists yet | none |
| quadrature_error_stretch | not measured in this run | at most 1.5 deg | not built: stretch row of the quadrature pair, which gates nothing and has no bench yet | none |
<!-- readme_tables open_items end -->

### 3.4 Run time

The whole CI was run on a clean clone of this repository with an empty HOME (`/usr/bin/time -v
bash .ci/run`). The plan's budget is 200 CPU minutes and 45 minutes of wall time on 8 cores, and
the history of earlier runs is kept in note ci-cpu. The run at b130db4 shared the machine for
about its first 30 minutes with runs of `make integration` (three ngspice runs at a time), so its
wall and CPU times, and its benches' CPU seconds, are inflated by that load and are no measure of
the budget. The last runs on an otherwise idle machine, at 3b86fd4 and fc18aa1, took 190 and 205
CPU minutes and 30 min 43 s and 32 min 50 s (note ci-cpu, section 7).

<!-- readme_tables run_time start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The whole CI of the clean-clone CI run at 0dfae5c took the time below (GNU time around `.ci/run`).

| Wall | CPU | Checks of signoff/donar.toml | Verdicts (donar_osc, donar) |
|---|---|---|---|
| 26 min 50 s | 176 min (10,267 s user, 268 s system) | lock 0 s, logic 0 s, liberty 0 s, arcs 0 s, reference 0 s, spec 1293 s, rebuilt 0 s, goals 0 s, faults 219 s | PASS, OPEN |

Each command bench printed the CPU seconds below (one ngspice thread a run).

| Bench | tt | ss_hot | ff_cold | All corners | Runs |
|---|---|---|---|---|---|
| dac | 11 | 11 | 15 | 37 | 3 |
| duty | 257 (10 samples) | 273 (10 samples) | 343 (10 samples) | 873 | 30 |
| flow | 832 | no corner | no corner | 832 | 1 |
| logic | 231 | no corner | no corner | 231 | 1 |
| loop | 553 | 570 | 752 | 1875 | 3 |
| loopfit | 69 | 70 | 83 | 223 | 3 |
| model | 371 | 388 | 396 | 1155 | 3 |
| pump | 56 | 59 | 63 | 178 | 3 |
| ripple | 90 | 90 | 101 | 282 | 3 |
| spur | 785 (8 samples) | 665 (8 samples) | 959 (8 samples) | 2408 | 24 |
| vco | 435 | 430 | 607 | 1471 | 3 |
| all command benches |  |  |  | 9565 | 77 |
<!-- readme_tables run_time end -->

## 4 Running it

On a fresh machine, two commands in the repository's root install what the project needs, run
its main job and pass its tests.

```
make setup loop
make test
```

The first checks the tools, installs GNU time and the Python packages, builds the netlists, models,
layout and extraction, and runs the transistor loop at tt with its lock transient
(doc/img/lock_transient.png). The second runs the project's tests. On a fresh clone at 2776895 with an
empty HOME, on this machine, the first took 7 min 8 s of wall time (431 CPU s) and ended with the
loop's rows met at tt, and the second 37 s (461 tests passed; the behavioural view's testbench was
added after that commit).

The tools are those of the machine: ngspice, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, GNU make and GNU time, Python 3 with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest), and
`signoff`, the sign-off command installed on the machine. The project needs `signoff` and does not
carry it. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off; until every
item of `signoff/pending` is met it ends SIGNOFF OPEN. CI (`.ci/run`) runs `make setup`
and `make check`, which runs `signoff run` on both configurations, `signoff/donar_osc.toml`
(the drawn core alone: DRC, LVS, extraction, its top band and the layout fault) and
`signoff/donar.toml` (every row of the specification), then prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make setup` | checks the tools and installs GNU time and the Python packages of requirements.txt |
| `make all` | netlists, osdi, cosim, layout and extracted |
| `make netlists` | the leaf netlists from the xschem schematics, in build/xschem |
| `make osdi` | the Verilog-A oscillator, pump and window models through OpenVAF |
| `make cosim` | donar_ctrl as a Verilator library for ngspice's d_cosim |
| `make layout` | the oscillator core's layout from layout/donar_osc.tcl in Magic, build/layout/donar_osc.gds |
| `make extracted` | the core's extraction through `signoff extract`, with its fingers merged by donar/extracted.py |
| `make layout-png` | the layout plot doc/img/donar_osc_layout.png through KLayout |
| `make lint` | Verilator lint of the logic |
| `make synth` | a trial mapping of the logic to sky130_fd_sc_hd in Yosys |
| `make flow` | donar_ctrl through the stock OpenROAD flow for sky130hd and timed at the slow and fast corners (flow/run.sh, build/flow) |
| `make loop` | the transistor loop at tt and its lock transient, doc/img/lock_transient.png; fails when the run fails |
| `make phase-noise` | the model bench at tt and the phase noise by source, doc/img/phase_noise_tt.png; fails when the run fails |
| `make crossings` | each block's shortest bench at the four crossings of the corner ranges (run once, outside CI) |
| `make search` | the transistor loop from reset through its logic's band searches (cold start at N = 10, a change to 6, back to 10), about an hour of CPU a corner, and through the model's slowest relock pair from stored codes, about 20 minutes, at tt, ss_hot and ff_cold (outside CI; notes loop-search-timestep and loop-relock-pair) |
| `make integration` | ref_in's capacitance and accepted edges, clk_out's edges and levels and the analog blocks' supply current at N = 6 to 10 and with en low, at tt, ss_hot and ff_cold (benches/integration.toml), with the logic bench's cases that time the flags, about 20 minutes of CPU, then doc/datasheet_integration.rst (outside CI) |
| `make test` | the project's tests (pytest, the Icarus reset and shift tests of the logic, and the self-checking testbench of the behavioural view) |
| `make signoff` | `signoff run` on signoff/donar_osc.toml and signoff/donar.toml |
| `make check` | test and signoff, as CI runs them |
| `make check-two-cores` | `make check` held to two cores (taskset, and `signoff run -j 2`), for the run-time record |
| `make datasheet RUN=... RUN_NAME=...` | the figure tables of the datasheet, doc/datasheet_figures.rst, from a sign-off run's folder |
| `make readme RUN=... RUN_NAME=... CI_TIME=...` | the result tables of section 3 from a clean-clone CI run's folder and its GNU time report |
| `make plots RUN=... RUN_NAME=...` | the datasheet's plots in doc/img from a sign-off run's folder |
| `make view-table RUN=... RUN_NAME=...` | the behavioural view's oscillator table, view/donar_band_table.svh, from the fit of a loopfit or sign-off run at tt |

A single bench at a single corner runs as `signoff sim signoff/donar.toml BENCH --corner tt`.

## 5 Contents

The sources are laid out as follows.

| Path | Content |
|---|---|
| cells/ | xschem schematics and symbols of the eight analog blocks |
| layout/donar_osc.tcl | Magic script that draws the oscillator core from the kit's device generators |
| spice/donar_pll.spice | PLL top |
| rtl/ | donar_ctrl: sequencer, band_search, tracker, lock_detect, watchdog, regs, and the d_cosim wrapper |
| flow/ | the OpenROAD flow of donar_ctrl: run.sh and the design folder (config.mk, constraint.sdc, corner scripts) |
| benches/ | ngspice benches of the blocks, and the crossings and search configurations |
| donar/ | command benches, the block fit, the linear loop, the noise budget, measurements and plots (Python) |
| model/ | behavioural loop: Verilog-A oscillator, pump and window, XSPICE detector and divider, the d_cosim deck |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| view/ | behavioural SystemVerilog view of the IP around donar_ctrl, its oscillator table and the table's generator |
| tests/ | tests of the measurements and the logic, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its table generator, design review record, control logic document, design notes and plots |
