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
<!-- readme_tables results end -->

<!-- readme_tables summary start -->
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
<!-- readme_tables flow end -->

The logic's power in lock (power_lock_mw) is computed from the switching of a gate-level simulation of the routed netlist through a lock at 1.0 GHz, read
by OpenSTA as a VCD (note logic-power). OpenSTA's default activity, which has every input toggle at a
tenth of its clock, gives the higher figure and is reported only.

### 3.3 Open items

`signoff/pending` holds the rows that three recorded attempts show out of reach, each with its best
figure and its note, and the rows of the quadrature pair, which is not built yet. The figures of
earlier runs and the attempts are in the notes named.

<!-- readme_tables open_items start -->
<!-- readme_tables open_items end -->

### 3.4 Run time

The whole CI was run on a clean clone of this repository with an empty HOME (`/usr/bin/time -v
bash .ci/run`). The plan's budget is 200 CPU minutes and 45 minutes of wall time on 8 cores, and
the history of earlier runs is kept in note ci-cpu.

<!-- readme_tables run_time start -->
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
| `make integration` | ref_in's capacitance and accepted edges, clk_out's edges and levels and the analog blocks' supply current at N = 6 to 10 and with en low, at tt, ss_hot and ff_cold (benches/integration.toml), with the logic bench for the flags' timing, about 25 minutes of CPU, then doc/datasheet_integration.rst (outside CI) |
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
