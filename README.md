# DONAR

DONAR is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by N = 6
to 10 and drives the clock spine of a DDR PHY at 600 MHz to 1.0 GHz, rail to rail into 60 fF. It
relocks between modes in under a microsecond from band codes that it calibrates itself.

The oscillator is a three-stage multi-loop differential ring. Its tail current comes from a 6-bit
band DAC and a V2I converter referenced to vmid, so the loop only trims the frequency within a band.
vmid comes from a buffer in donar_bias, fed by a divider of its own, so that the pump's hold
buffer and the window comparators do not move it.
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
             donar_bias: tail, buffer, pump and window currents, vmid, 0.6 V and 1.2 V references
             donar_vmon: vctrl against 0.6 V and 1.2 V (vlo, vhi) -----------------------------> donar_ctrl
```

The transistor top, spice/donar_pll.spice, holds the analog blocks. In the closed transistor loop
(bench loop) donar_ctrl runs through ngspice's d_cosim with Verilator, clocked by the transistor
reference and fb. It starts from a stored band code, releases the divider and the detector and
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

The figures below come from the clean-clone CI run at 3b86fd4 (`.ci/run`, that is `make check` with
`signoff run` on both configurations, on the 8 cores of this machine). `signoff/donar_osc.toml`
(DRC, LVS, extraction, the core's top band and the layout fault) ended SIGNOFF PASS.
`signoff/donar.toml` ended SIGNOFF OPEN: 54 of its 58 rows were met at their corners and the
three faults on it were caught. The four rows left stand in `signoff/pending`: model_overshoot at
ff_cold (section 3.3) and the three rows of the quadrature pair for the lanes, which is not built
yet. donar_osc is simulated from its extracted layout (Magic, capacitance only, parallel
fingers merged) in every bench that holds it, and every other block from its schematic with
junction areas and estimated wire loads. Transistors means those benches, and model means the
behavioural loop fitted to them at the corner. tt is 1.8 V and 27 C, ss_hot 1.71 V and 125 C,
ff_cold 1.89 V and -40 C. Sampled rows give the range over their mismatch samples. The datasheet
(doc/datasheet.rst, section 6) gives every row at every corner, generated from the same run by
`make datasheet`, and its plots in doc/img (band curves at the three corners, the lock transient,
the phase noise by source and the layout) are made from the same run by `make plots`.

| Figure | tt | ss_hot | ff_cold | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, code 0, vctrl 0.5 V (MHz) | 298.0 | 297.1 | 291.7 | at most 600 | transistors | vco |
| Highest frequency, code 63, vctrl 1.3 V (MHz) | 1503 | 1247 | 1806 | at least 1000 | transistors | vco |
| Least band overlap (%) | 84.6 | 82.3 | 85.3 | at least 10 | transistors | vco |
| alpha gm at vdd/3 and 2vdd/3 over vmid, 1.0 GHz code | 0.904, 1.025 | 0.909, 1.022 | 0.916, 1.018 | 0.75 to 1.25 | transistors | vco |
| Oscillator settling after en (ns) | 115.5 | 170.7 | 76.0 | at most 200 | transistors | vco |
| Cold start, reset to lock, slowest mode (ns) | 2130 | 2190 | 2100 | at most 3000 | model | model |
| Worst relock over the 20 ordered pairs, step-off and other-temperature cases (ns) | 625 | 755 | 545 | at most 800 (765, own row) | model | model |
| Least and greatest loop bandwidth (MHz) | 5.55, 8.58 | 4.82, 7.72 | 6.01, 9.10 | 2.5 to 10 | model | model |
| Least phase margin, filter fitted to the whole vctrl node (deg) | 60.0 | 63.4 | 55.3 | at least 50 (55, own row) | model | model |
| Model C2 against the node's at the least-margin lock point (%) | -7.6 | -5.5 | -8.7 | -10 to 10 | model and transistors | model |
| Integrated random jitter, 10 kHz to 50 MHz at 1.0 GHz (ps, estimate) | 7.35 | 6.09 | 8.46 | at most 12 (stretch 8) | model | model |
| Reference spur at 1.0 GHz, 8 samples (dBc) | -76.9 to -69.0 | -88.7 to -66.2 | -74.9 to -66.6 | at most -35 | transistors | spur |
| Output duty cycle at 1.0 GHz, untrimmed, 10 samples (%) | 49.6 to 50.7 | 49.7 to 50.5 | 49.5 to 50.9 | 45 to 55 | transistors | duty |
| Period jitter with 18 mV of 20 MHz supply ripple (ps pp) | 11.36 | 12.59 | 13.46 | at most 40 (stretch) | transistors | ripple |
| Phase error over the last 16 cycles, closed loop at 1.0 GHz (ps) | 0.19 | 16.02 | 7.02 | at most 50 | transistors | loop |
| Drift of that error over the last 16 cycles (ps) | 0.15 | 1.10 | 0.01 | at most 10 | transistors | loop |
| Supply power of the analog blocks in lock at 1.0 GHz (mW) | 5.73 | | | at most 10 at tt | transistors | loop |
| Model against transistors, settling and overshoot after the release and a 1 ns step (%) | 10.0, 17.0 | 6.7, 14.1 | 16.0, 27.3 (overshoot open) | at most 20 | model and transistors | loop |
| Area of vmid's excursion over the 100 ns after the release (V ns) | 0.042 | 0.059 | 0.030 | at most 0.1 (own row) | transistors | loop |
| Top band of the core alone, both buffer inputs as load, fed by donar_bias (MHz) | 1517 | 1259 | 1824 | at least 1000 | transistors | osc (donar_osc.toml) |

The block benches gave the figures below (transistor schematics, same run).

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| Pump up and down current error, iref 30 to 190 uA (%) | 2.35, 1.58 | 2.96, 2.41 | 2.02, 2.45 | at most 5 | pump |
| Pump dummy node excursion (mV) | 22.9 | 22.4 | 23.5 | at most 30 | pump |
| Net charge per aligned comparison (fC) | -0.38 | 0.49 | -1.13 | -2 to 2 | pump |
| vctrl and C1 from the settled vmid at the release, donar_bias feeding (mV) | 1.23, 1.24 | 1.51, 1.52 | 0.40, 0.39 | at most 5 | pump |
| Detector reset pulse (ps) | 251.5 | 364.8 | 180.9 | 100 to 400 | pfd |
| Detector up and dn width mismatch (ps) | 0.046 | 0.021 | 0.045 | at most 5 | pfd |
| Wrong perr samples; up or dn during clr | 0; 0 | 0; 0 | 0; 0 | 0 | pfd |
| Divider ratio and restart errors; divide by 10 at 1.5 GHz | 0, 0; yes | 0, 0; yes | 0, 0; yes | 0; yes | div |
| Buffer duty at 1.0 GHz and at 1.25 GHz small input (%) | 49.8, 50.4 | 50.6, 51.5 | 49.1, 49.4 | 47 to 53 | outbuf |
| Buffer swing over vdd at 1.25 GHz (%) | 104.4 | 104.1 | 104.0 | at least 95 | outbuf |
| Window trip against 0.6 V and 1.2 V (mV) | -6.0, -8.5 | 6.4, -9.0 | -5.8, -7.7 | -20 to 20 | vmon |
| Bias settling after en, 171 fF on vmid (ns) | 95.0 | 125.0 | 70.5 | at most 200 | bias |
| vmid (mV); bias current (uA) | 900.5; 19.99 | 856.6; 20.96 | 943.5; 20.17 | 850 to 950; 17 to 23 | bias |
| Band DAC step from code 31 to 32 over its neighbours' mean step (LSB, extracted core) | 0.998 | 1.114 | 0.837 | 0.5 to 1.5 | dac |

In the closed transistor loop donar_ctrl asserted lock and held it to the end of every run, with
lol low at the end. Lock was asserted 540, 630 and 530 ns after the first reference rise after the
logic's release at tt, ss_hot and ff_cold. Every planted fault was caught: dac_msb_half
(dac_msb_step, note fault-dac-step), race_inverted (logic_bench), v2i_resistor (fit_bandwidth_high
of the short loopfit bench, note fault-v2i-short-bench) and layout_contact (lvs of
`signoff/donar_osc.toml`).

### 3.1 Drawn oscillator core

The core is drawn by layout/donar_osc.tcl from the kit's device generators: the three delay cells
identical and in a row, each ring node on one metal3 track of the same length across the row, the
tail mirror and the three tails in a common-centroid array with dummies, the band DAC's 81 units in
a common-centroid array with a ring of dummies, and the V2I resistor and its replica interdigitated
between dummy segments (note osc-layout). Its figures are given below (`make layout`, and the
extraction of the same run).

| Figure | Value |
|---|---|
| Area, donar_osc.area_um2 | 23,313 um2 |
| Wiring capacitance, donar_osc.wiring_fF (all nets, supplies included) | 2,079 fF |
| Wiring on each ring node (on0, on1, outn, op0, op1, outp) | 28.5 to 32.4 fF |
| Top band against the schematic with wire loads (vco bench) | 0.90 at every corner |

Magic extracts every finger as a device, which made the benches four to five times slower, so
signoff/donar.toml simulates the extraction with parallel fingers merged (note
osc-extracted-fingers). The layout is plotted in doc/img/donar_osc_layout.png.

### 3.2 Logic through the OpenROAD flow

donar_ctrl goes through OpenROAD-flow-scripts' stock flow for sky130hd by flow/run.sh and the design
folder flow/donar_ctrl (notes flow-donar-ctrl and flow-setup-slow). The reference clock is
constrained at 100 MHz and fb at 3.1 ns, its fastest during the band search, with the crossings
between them bounded. The flow bench gave the figures below in the same run (routed layout,
parasitics from OpenRCX, 5% derate).

| Figure | Value | Limit |
|---|---|---|
| Worst setup and hold slack, slow corner (ss_100C_1v60) | 0.243 ns, 0.532 ns | at least 0 |
| Worst setup and hold slack, fast corner (ff_n40C_1v95) | 2.035 ns, 0.128 ns | at least 0 |
| Routing DRC violations; antenna violations | 0; 0 | 0 |
| Die and standard-cell area | 62,026 um2, 25,518 um2 | reported |
| Power at tt, 100 MHz, switching of the routed netlist in lock | 0.565 mW | plan 1.0 mW |
| Power at tt, 100 MHz, OpenSTA's default activity | 3.15 mW | reported |

With the analog blocks' 5.73 mW the IP draws about 6.3 mW at tt and 1.0 GHz, within the 10 mW
of the specification. The logic's power in lock is within the plan's 1.0 mW budget; it is computed
from the switching of a gate-level simulation of the routed netlist through a lock at 1.0 GHz, read
by OpenSTA as a VCD (note logic-power). OpenSTA's default activity, which has every input toggle at a
tenth of its clock, gives the higher figure and is reported only.

### 3.3 Open items

`signoff/pending` holds the rows that three recorded attempts show out of reach, each with its best
figure and its note, and the four rows of the quadrature pair, which is not built yet. Of the
former, model_overshoot gates a row of the specification's locked limits, and the jitter's stretch
aim is a locked row that gates nothing.

| Item | Best figure | Aim | Note |
|---|---|---|---|
| model_overshoot | error 27.3% at ff_cold (transistors 11.28%, model 8.20%; 17.0% at tt and 14.1% at ss_hot, met; CI run at 3b86fd4, schematic blocks, extracted core) | error at most 20% | loop-release-agreement |
| jitter_stretch | 8.46 ps at ff_cold (CI run at 3b86fd4, model) | 8 ps (stretch) | jitter-reference-noise, loop-margin-node |
| osc_phase_noise | -85.1 dBc/Hz at 1 MHz, tt (CI run at 3b86fd4, model) | -94 dBc/Hz (plan) | jitter-reference-noise |
| crossing_bias_current | 16.6 and 24.2 uA at ss_cold and ff_hot_low | 17 to 23 uA at the crossings | crossings |
| crossing_loop_product | 1.31 and 1.15 mA MHz/V (make crossings on d33d7d9) | plan's range at the crossings | crossings |
| ci_cpu_budget | 190 and 205 CPU minutes (clean-clone CI runs at 3b86fd4 and fc18aa1, 8 cores) | 200 CPU minutes | ci-cpu |
| loop_bench_cpu | 576 and 705 CPU s at ff_cold (same runs) | 600 s (review finding R12) | ci-cpu, loop-single-run |
| quadrature_error, quadrature_duty_i, quadrature_duty_q, quadrature_error_stretch | not built | 3 deg, 45 to 55 %, 1.5 deg (stretch) | |

### 3.4 Run time

The whole CI was run on clean clones of this repository on this machine (8 cores, one thread per
ngspice run). The table gives each run. Wall and CPU time are those of `/usr/bin/time` around the
command, CPU being user plus system time, and the spec and fault times are those that `signoff run
signoff/donar.toml` printed.

| Run | Commit | Cores | Wall | CPU | Spec check | Fault check | Verdicts |
|---|---|---|---|---|---|---|---|
| `.ci/run` | fc18aa1 | 8 | 32 min 50 s | 205 min (11,998 s user, 297 s system) | 1520 s | 359 s | PASS, OPEN (as at 3b86fd4) |
| `.ci/run` | 3b86fd4 | 8 | 30 min 43 s | 190 min (11,133 s user, 281 s system) | 1403 s | 366 s | PASS, OPEN (model_overshoot at ff_cold, quadrature rows not built) |
| `.ci/run` | 7ddb075 | 8 | 42 min 2 s | 233 min (13,615 s user, 384 s system) | 1540 s | 925 s | PASS, OPEN (quadrature rows not built) |

The run at 3b86fd4 is within the plan's 200 CPU minutes and 45 minutes of wall time on 8 cores,
and the run at fc18aa1, whose benches are the same, took 205 CPU minutes. The margin lies within
the spread of the runs, so ci_cpu_budget stays in `signoff/pending` with both figures.
Against the run at 7ddb075 it gains from two changes: the loop bench simulates the time up to the
logic's release once (note loop-single-run), and the fault v2i_resistor reruns the short loopfit
bench, the block fit and the fitted linear loop alone, where it reran the whole model bench (note
fault-v2i-short-bench). The fault dac_msb_half reruns the dac bench and race_inverted the logic
bench. The sign-off starts the runs of its rows in the order of the locked limits, so the loop
bench's three corners, the logic and the flow start at once. Each command bench prints its CPU
seconds, and in the run at 3b86fd4 they were as follows (seconds, one ngspice thread each).

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| dac | 14 | 14 | 21 |
| duty, 10 samples a corner | 1137 in all, about 38 a sample | | |
| flow (no corners) | 833 | | |
| logic (no corners) | 306 | | |
| loop | 480 | 471 | 576 |
| loopfit | 109 | 109 | 140 |
| model | 425 | 436 | 453 |
| pump | 55 | 49 | 62 |
| ripple | 116 | 113 | 123 |
| spur, 8 samples a corner | 2399 in all, about 100 a sample | | |
| vco | 479 | 491 | 710 |

The loop bench was within the 10-minute cap that the design review record sets for the transistor
loop at every corner in that run, and took 571, 553 and 705 CPU s in the run at fc18aa1, so
loop_bench_cpu stays in `signoff/pending`. The run on two cores (`make check-two-cores`) was not repeated at 3b86fd4;
the last one, at e252c43, took 1 h 40 min 40 s. The earlier runs are described in note ci-cpu,
sections 5 and 6.

## 4 Running it

The tools are those of the machine: ngspice, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, GNU make and GNU time, Python 3 with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest), and
`signoff`, the sign-off command installed on the machine. The project needs `signoff` and does not
carry it. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off; until every
item of `signoff/pending` is met it ends SIGNOFF OPEN. CI (`.ci/run`) installs the Python packages
and runs `make check`, which runs `signoff run` on both configurations, `signoff/donar_osc.toml`
(the drawn core alone: DRC, LVS, extraction, its top band and the layout fault) and
`signoff/donar.toml` (every row of the specification), then prints `signoff/pending`.

| Target | What it does |
|---|---|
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
| `make loop` | the transistor loop at tt and its lock transient, doc/img/lock_transient.png |
| `make phase-noise` | the model bench at tt and the phase noise by source, doc/img/phase_noise_tt.png |
| `make crossings` | each block's shortest bench at the four crossings of the corner ranges (run once, outside CI) |
| `make search` | the transistor loop from reset through its logic's band searches (cold start at N = 10, a change to 6, back to 10), about an hour of CPU a corner, and through the model's slowest relock pair from stored codes, about 20 minutes, at tt, ss_hot and ff_cold (outside CI; notes loop-search-timestep and loop-relock-pair) |
| `make integration` | ref_in's capacitance and accepted edges, clk_out's edges and levels and the analog blocks' supply current at N = 6 to 10 and with en low, at tt, ss_hot and ff_cold (benches/integration.toml), with the logic bench's cases that time the flags, about 20 minutes of CPU, then doc/datasheet_integration.rst (outside CI) |
| `make test` | the project's tests (pytest, Icarus reset and shift tests) |
| `make signoff` | `signoff run` on signoff/donar_osc.toml and signoff/donar.toml |
| `make check` | test and signoff, as CI runs them |
| `make check-two-cores` | `make check` held to two cores (taskset, and `signoff run -j 2`), for the run-time record |
| `make datasheet RUN=... RUN_NAME=...` | the figure tables of the datasheet, doc/datasheet_figures.rst, from a sign-off run's folder |
| `make plots RUN=... RUN_NAME=...` | the datasheet's plots in doc/img from a sign-off run's folder |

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
| tests/ | tests of the measurements and the logic, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its table generator, design review record, control logic document, design notes and plots |
