# DONAR control logic

## 1 Design

donar_ctrl starts the loop, calibrates the band of each ratio, watches lock and keeps the band
centred while the loop runs. It is synthesisable SystemVerilog for sky130_fd_sc_hd in rtl/, clocked
by the reference (ref_clk). Only the watchdog and the feedback count of the band search run on
fb_clk, the divider output. The top contains the modules sequencer, band_search, tracker,
lock_detect, watchdog and regs.

Reset (rst_n) asserts asynchronously and is released on the second reference edge after it rises,
so every output takes its reset value even with the reference stopped. enable, mode, perr, vlo and
vhi pass through two-stage synchronisers. The register port is synchronous to ref_clk.

The register banks that stand idle in lock are clocked through latch-based clock gates
(rtl/clock_gate.sv, the kit's sky130_fd_sc_hd__dlclkp_1 in the routed layout). Each gate opens on
every cycle in which a register behind it can change, so the logic behaves at every edge as if
clocked directly. The gates are listed below.

| Gate | Clock | Registers | Flip-flops | Open on |
|---|---|---|---|---|
| regs u_bank_gate | ref_clk | icp, band codes, fractions, weights, valid bits | 123 | reset, a CONTROL or band write, a store, an invalidation, a shift |
| band_search u_search_gate | ref_clk | search state, codes and window count | 29 | reset, a run, or any register not yet back at IDLE |
| band_search u_count_gate | fb_clk | feedback count, fb_done, second_half | 7 | div_rst low with the count not finished |
| tracker u_step_gate | ref_clk | step control and dither | 32 | reset, a step start or run, or any of them not yet cleared |
| lock_detect u_history_gate | ref_clk | clear count and perr history | 13 | reset, perr, a set history, a count not saturated (released) or not cleared (held) |

## 2 Ports

The ports are listed below, in the order of the module.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference, 100 MHz |
| fb_clk | in | 1 | divider output |
| rst_n | in | 1 | reset, active low |
| enable | in | 1 | runs the PLL, low returns to off with the codes kept |
| mode | in | 4 | ratio N, 6 to 10 |
| addr, wdata, we | in | 4, 8, 1 | register write, sampled on the reference rising edge |
| rdata | out | 8 | register read, registered |
| perr | in | 1 | detector phase error flag, held per comparison |
| vlo, vhi | in | 1, 1 | vctrl below vdd/3, above 2 vdd/3 (0.6 V and 1.2 V at 1.8 V) |
| band | out | 6 | oscillator band code |
| p | out | 4 | divider ratio |
| icp | out | 3 | pump trim |
| div_rst, pfd_clr | out | 1, 1 | divider restart, detector clear |
| hold | out | 1 | ties vctrl and C1 to vmid |
| en | out | 1 | bias enable |
| lock, lol, cal_fail | out | 1, 1, 1 | status flags |

## 3 Start-up and relock

The power-up sequence runs from the release of reset as follows. One cycle is a reference period.

| Step | Outputs | Length | Next |
|---|---|---|---|
| Reset | en 0, hold 1, div_rst 1, pfd_clr 1, lock 0, lol 0, cal_fail 0, band 0, p 10, icp 4 | while rst_n is low, then two reference edges | Off |
| Off | en 0, hold 1, div_rst 1, pfd_clr 1 | until enable is high and a mode of 6 to 10 has been read | Bias wait |
| Bias wait | en 1, hold 1, div_rst 1, pfd_clr 1 | 20 cycles (200 ns) | Hold settle |
| Hold settle | hold 1, band at the stored code | 6 cycles (60 ns, 15 times Ron C1 of 4 ns) | Release when the code is valid, else Band search |
| Band search | hold 1, pfd_clr 1, div_rst released once a window | 7 windows of 19 cycles (1.33 us), 6 at code 63 | Release |
| Release | band at the stored code for one cycle, then div_rst, pfd_clr and hold fall on one reference edge | 1 cycle | Lock wait |
| Lock wait | loop closed | until perr reads clear at 32 edges in a row, at most 160 cycles | Locked |
| Locked | lock 1, tracker active | until a loss of lock, a new mode or enable low | |

The bias wait covers the 60 to 70 ns that the bias takes to settle and the 200 ns of the bias_settle
row. hold is asserted from reset on, so vctrl and C1 have settled at vmid long before the search.

A new mode is taken once the synchronised bus has read the same value at two edges. The logic
then asserts hold, div_rst and pfd_clr, loads the stored code of that mode and repeats the hold
settle and the release. A mode whose code is not valid is searched first. A mode outside 6 to 10 is
refused. p and the loop stay as they were, and bit 7 of the MODE register is set while the bus
reads that value. After reset the logic stays off until a valid mode has been read.

A lock wait that reaches 160 cycles, or a loss of lock while the reference runs, clears the valid
bit of the mode and starts a new search. A stored code that has gone stale is therefore replaced
rather than retried. Neither happens while cal_fail is set, because a new search would end at the
same code.

## 4 Band search

The search decides one bit of the code in each window, from the MSB. A window first sets the trial
code with div_rst high. At the next reference edge div_rst falls, and the logic counts 16 reference
edges while the fb domain counts 16 fb edges from the restarted divider. At the 16th reference
edge div_rst rises again and the fb count is sampled through two flip-flops. The bit is kept when
the reference edge came first, which means that the band is still slow. The detector is held clear
and hold stays asserted for the whole search.

After six windows the code lies within one band step below the target. A seventh, split window
runs the first 8 fb cycles at that code and the last 8 at the next code up, and keeps the next code
when the reference still wins, so the release starts from the nearer of the two. A search that ends
at code 63 has no split window. At code 0 or 63 the loop is released all the same.

A window compares 16N oscillator periods with 16 reference periods. The oscillator phase at the
restart shifts the 16th fb edge by up to one oscillator period, so a decision can err by up to
1/(16N) of the target (0.6% at N = 10, 1.0% at N = 6). The delay of the divider release after the
reference edge, a fraction of a nanosecond, biases it the other way.

## 5 Lock, loss of lock and the watchdog

The flags are set and cleared as in the table below.

| Flag | Set | Cleared |
|---|---|---|
| lock | perr clear at 32 reference edges in a row after the release | loss of lock, new mode, enable low, reset |
| lol | perr in 4 of the last 8 samples while locked, vlo or vhi held for 33 cycles after a tracker step, or the watchdog | the next lock, enable low, reset |
| cal_fail | band 0 with vlo, or band 63 with vhi, held for 33 cycles with the loop released | new mode, enable low, reset |

The watchdog runs on fb_clk. A 3-bit Gray count of reference edges is synchronised into the fb
domain, and when it has not moved for 4 fb cycles the watchdog raises lol, clears lock and
asserts hold directly at the outputs. Counting its synchroniser, this takes 7 fb cycles from the
last reference edge. The divider keeps running under hold, so the watchdog keeps its clock. When
the reference returns the reference domain takes the event over, keeps the stored code and
releases the loop from it through the hold settle, without a search.

## 6 Tracker

While locked, vlo or vhi held for 33 cycles starts one band step toward the window centre, up for
vhi and down for vlo. A whole reference cycle at the next code moves the phase by the band step
times 10 ns (200 ps at N = 10, up to 500 ps at N = 6), which trips perr. The step is therefore a
ramp of 1024 reference cycles (10.24 us) in which a first-order sigma-delta chooses between the
two codes on every reference edge, rising and falling, with the share of the new code growing
linearly. If vctrl is still outside the window 33 cycles after the ramp, lol is raised. At code 0
with vlo or code 63 with vhi no step is taken and cal_fail is raised instead.

Temperature scales the tail current of a code, (code + 8) DAC units in donar_osc, by about the
same factor in every mode. The stored codes therefore follow the mode in service in proportion to
code + 8 (TRACK_BASE) rather than by the same number of codes. Each mode holds its code, a 10-bit
fraction below it and a 7-bit weight, its code + 8 when the codes were last anchored. After the
ramp the band stays at the new code while the tracker issues one shift tick a reference cycle.
A tick adds the weight of every valid mode to its fraction, carrying into the code (subtracts
for a step down), and the ticks stop when the mode in service sits at the middle of its new code.
A step of the mode in service at code c therefore moves every other mode by (c_m + 8) / (c + 8)
of a code. The positions are exact to one tick over any number of steps and changes of mode,
because every mode moves on the same ticks. A step takes 1024 / (c + 8) ticks, 15 to 128 cycles.
Codes saturate at the bottom of code 0 and the top of code 63.

A search result or a band register write anchors every mode at the middle of its code and sets
its weight to code + 8. The table below illustrates the arithmetic on codes from an earlier model
fit (at 0e8088b), in which the oscillator was fed an ideal 20 uA instead of donar_bias's current
and so drifted further with temperature. They are not the codes of the present design, which the
vco bench gives as code_n6 to code_n10 (datasheet, section 6). The table gives the codes that the
tracker carries from the codes that that model's search kept at tt to those at 125 C.

| Mode | N = 6 | N = 7 | N = 8 | N = 9 | N = 10 |
|---|---|---|---|---|---|
| Anchored at tt | 2 | 5 | 9 | 13 | 18 |
| After 8 steps up of N = 10 | 5 | 9 | 14 | 19 | 26 |
| Searched at 125 C | 5 | 9 | 14 | 19 | 26 |

The mode in service is held only inside the vmon window, which spans 5.0 to 7.3 band steps of
vctrl at the 1.0 GHz code (82 mV a step at ff_cold, 97 mV at tt and 120 mV at ss_hot, from the
fits of `signoff sim signoff/donar.toml loopfit --corner tt,ss_hot,ff_cold` at ff1c603, model). The other modes inherit its
offset from its own centre code, scaled by their weights (note model-relock-temperature).

## 7 Registers

The register map is given below. Addresses 3 to 5 and 11 to 15 read 0. rdata shows the register
addressed at the previous reference edge. Writes in the two reference cycles after reset are
ignored, because the reset synchroniser still holds the registers.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | [2:0] icp, the same in every mode | read, write | 0x04 |
| 0x1 | MODE | [3:0] ratio in use, [7] mode refused | read | 0x0A |
| 0x2 | STATUS | see below | read | 0x10 |
| 0x6 to 0xA | BAND6 to BAND10 | [5:0] band code of N = address, [7] valid | read, write | 0x00 |

The STATUS bits are as follows.

| Bit | Name | Meaning |
|---|---|---|
| 0 | lock | lock output |
| 1 | lol | lol output |
| 2 | cal_fail | cal_fail output |
| 3 | en | en output |
| 4 | hold | hold output |
| 5 | search | band search running |
| 6 | ramp | tracker step in progress |
| 7 | lost | watchdog event seen by the reference domain |

A band code written with bit 7 set is used as calibrated, and a band write anchors every stored
code (section 6). The search and an invalidation take priority over a register write in the same
cycle, and a band write holds off a tracker shift tick for that cycle.

## 8 Verification

The logic bench (`python3 -m donar.logic`, bench logic in signoff/donar.toml) closes the loop
around the behavioural model donar_pll_model at its typical defaults, with donar_ctrl
co-simulated in Verilator through d_cosim (model/donar_ctrl_cosim.sp, built by `make cosim`). It
first measures the band table of the model at vmid, and the cases then check the logic against
it. The reference enters through 50 ohm with 100 ps edges. Every case is listed below with what
it checks.

| Case | Checks |
|---|---|
| cold_6 to cold_10 | bias and hold wait before the first window, 7 windows, the nearest code, every divider release within 1.5 ns of a reference edge, settling within 3 us of reset, lock held, stored code |
| relock | a start from stored codes, a mode never calibrated (N = 10, searched), then all 20 ordered pairs in one walk, each released from its stored code without a search and settled within 800 ns |
| below_code_0 | target 5% below code 0 at N = 6, search ends at 0, lock without cal_fail when vctrl stays inside the window there |
| band_edge_0 to 3 | target a tenth of a step below a band edge at N = 8, start phase swept over one oscillator period, nearest code found |
| slip_1pct, 3pct, 5pct | vctrl pinned so that the loop is 1, 3 and 5% off, lock stays low through the 160-cycle wait, then the search restarts |
| lol_on_slip | locked, vctrl held and the reference moved 1%, lol within 30 cycles, code invalidated and searched |
| reference_stop | reference stopped for 400 ns in lock, watchdog flags, relock from the stored code without a search |
| reset_in_search | reset during the search, reset values at once, then a full cold start |
| invalid_mode | modes 12, 11 and 5 refused at start and in lock, flag set and cleared |
| stale_code | a stored code too slow to lock, timeout, search, lock |
| track_10, track_6, track_6_icp3 | locked with vctrl at 1.24 V, one ramped step up, lock held, no lol, every stored code shifted in proportion to code + 8, the last with icp at code 3 |
| track_drift | locked at N = 10 with vctrl at 1.24 V, one step, then a second step as the reference drifts up by one band step over 3 us, lock held, no lol, stored codes after each step as section 6 gives them, including a code that moves only on the second step, one held at 63 and one left invalid |
| cal_impossible | target 10% above the top band with vctrl at the rail, code 63, cal_fail, lock low, no new search |

<!-- readme_tables logic_bench start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The logic bench printed the figures below (the clean-clone CI run at 0dfae5c, behavioural model).

| Figure | Value |
|---|---|
| relock_worst_ns | 555 |
| track_10_peak_error_ps | 67.67 |
| track_10_perr_flags | 0 |
| track_10_ramp_us | 9.095 |
| track_6_peak_error_ps | 145.4 |
| track_6_perr_flags | 1 |
| track_6_ramp_us | 8.269 |
| track_6_icp3_peak_error_ps | 145.7 |
| track_6_icp3_perr_flags | 1 |
| track_6_icp3_ramp_us | 8.269 |
| cold_start_worst_ns | 2135 |
| checks | 283 |
| failures | 0 |
| unknown_outputs | 0 |
| cpu_s | 230.7 |
<!-- readme_tables logic_bench end -->

The Icarus test (tests/logic/reset_test.sv) reads every output and every register address after
reset with the reference stopped from power-up, after release with the reference still stopped,
during a reset in operation and after the reference returns. A second Icarus test
(tests/logic/shift_test.sv, run by the tests in tests/logic/test_rtl.py) locks donar_ctrl on a
steady perr, takes three steps and a band write, and compares the stored codes with the rule of
section 6 as donar/tracking.py computes it. `make lint` runs Verilator with all warnings and
`make synth` maps the design onto sky130_fd_sc_hd with Yosys (19,794 um2 of cells, 286
flip-flops and, for the clock gates, 5 latches with an AND each, before placement, in a run of
`make synth` at ff1c603).

The stock OpenROAD flow for sky130hd routes the logic (`make flow`, bench flow in
signoff/donar.toml), and each routed corner is timed on its own with a 5% derate (note
flow-donar-ctrl).

<!-- readme_tables logic_flow start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The flow bench printed the figures below (the clean-clone CI run at 0dfae5c, routed layout, parasitics from OpenRCX).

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
<!-- readme_tables logic_flow end -->

The logic also runs in the transistor loop bench (`python3 -m donar.loop`, bench loop), through the
same d_cosim wrapper around the PLL top donar_pll. It is clocked by ref_in and by the top's fb
port, reads perr, vlo and vhi, and drives band, p, icp, div_rst and pfd_clr. Each of these
five inputs from the loop is loaded with 5 fF for one hd input and its wire. After reset the bench
writes the band code of N = 10 with bit 7 set to address 10 and the pump current to address 0, so
the sequencer leaves the hold settle for the release without a search, as in a relock from a
stored code. hold and en also come from the logic: the bias starts on en (80.6 ns after the start
of the bench, by the bench's reset timing), and hold ties vctrl and C1 to vmid until the release
(note loop-hold-handover).

The divider's first edge after the release depends on the oscillator's phase at that moment, so
the reference after the release is placed within the run. The run pauses at the release, where
the reference is ended after the releasing cycle, and again 7 ns later, when the divider has
counted six or seven clock edges. The edge that clocks fb is then predicted from the last five
oscillator crossings and the divider's delay from the fit, the next reference rise is placed 1 ns
ahead of it, and the run resumes (note loop-single-run). The first phase error measured is the
step that the model is compared on, and it must lie within 0.1 ns of 1 ns. The bench reads the
figures below from the logic's outputs, and a missing waveform or a lock that never rises stops it
with an error.

<!-- readme_tables logic_loop start -->
Generated by doc/readme_tables.py (`make readme`) from the clean-clone CI run at 0dfae5c; do not edit between the markers.

The loop bench gave the figures below (the clean-clone CI run at 0dfae5c, schematic blocks and extracted core).

| Figure | Meaning | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_assert_ns | lock rises, from the first reference rise after the release (ns) | 540.4 | 630.4 | 530.4 |
| lock_held | 1 when lock stays high from then to the end of the run | 1 | 1 | 1 |
| lol_end | lol at the end of the run | 0 | 0 | 0 |
<!-- readme_tables logic_loop end -->
