# ci-cpu: bench CPU time of the sign-off run

## 1 Failure

The clean-clone sign-off run at f18bf58 took 44 min 24 s of wall time and 229 CPU minutes on the 8 cores of this machine. The plan budgets 150 core-minutes for one CI run and 10 minutes of CPU a corner for the transistor loop (design review finding R12), and the OpenROAD flow bench of the logic is still to be added. The spur bench (3393 s for 8 samples at 3 corners), the duty bench (1566 s for 10 samples at 3 corners), the loop bench (775 to 940 s a corner) and the vco and model benches (338 to 426 s a corner) took most of it.

## 2 Cause

### 2.1 Spur bench

At tt the bench simulated 430 ns at its 20 ps bound in four runs: 5 coarse and 9 fine oscillator points of 16 ns each, a search run of 14 reference cycles and a ripple run of 6. CPU time follows the simulated time at about 0.27 s a nanosecond, and a run costs about a second to load.

The figure is sensitive to the lock point, which limits what can be cut. In a run with the oscillator points read from 3 ns to 10 ns, vctrl_lock came out 4.2 mV higher, the static offset 0.32 ps lower and the ripple tone 17% higher (-75.6 dBc against -76.9 dBc at tt). At the same lock voltage, an offset 0.14 ps smaller raised the tone by 10%. The c1 drift at zero offset is about 9 uV a cycle, so a 0.26 mV change of the lock voltage together with a shorter run moved the found offset by 0.13 ps and the figure by about 1 dB at tt, in runs that differ in nothing the bench means to measure. The ripple is also not settled after one cycle at ff_cold: in the run before, the tone read from the second reference cycle over two cycles is 242 uV, and from the third over three cycles (the bench's window) 197 uV.

Reading the static offset from the pump's charge per comparison (a 0 V source at its output) settles no faster, because that charge still moves by 20% over the first cycles after a change of offset.

### 2.2 Duty bench

The coarse sweep ran codes 0, 16, 32 and 48 at a 12.5 ps bound for 16 cycles of a frequency well below each code's slowest corner, so code 0 ran 67 ns and code 16 ran 38 ns. The four runs held about half of the bench's time steps.

### 2.3 Loop bench

In the run before at tt the fit took 80 s, the presets and the model's step 14 s, the release run 174 s for 410 ns and the closed loop 568 s for about 1210 ns (times from the run's files). About 350 ns between reset and the logic's release are simulated twice, and the logic's input bridges double the cost of every nanosecond.

The bridge cost was measured on the release deck of that run, cut to its first 60 ns or 20 ns and run directly in ngspice with signoff's start-up file. The table gives the transient statistics.

| Deck | Span | Accepted steps | Rejected steps | Transient time |
|---|---|---:|---:|---:|
| As run, donar_ctrl through d_cosim | 60 ns | 3708 | 555 | 28.5 s |
| Logic replaced by sources | 60 ns | 3122 | 81 | 14.3 s |
| d_cosim and input bridges, outputs from sources | 60 ns | 4226 | 1030 | 26.5 s |
| Input bridges alone | 60 ns | 4226 | 1030 | 31.5 s |
| One adc_bridge on the constant enable node | 20 ns | 1397 | 332 | 11.8 s |
| No bridge | 20 ns | 1040 | 24 | 6.7 s |

A single adc_bridge on a node that never changes is enough. With it, the steps over each ring transition shrink from 17 to 20 ps to 4 to 16 ps, and about 17 steps a nanosecond are rejected. The operating point with d_cosim takes another 5 to 8 s a run in gmin stepping, and the option noopalter does not change it.

## 3 Fix

### 3.1 Spur bench

The oscillator points run 10 ns and are read from 5 ns on. The fine points of the run before are flat to 0.03 MHz from 5 ns on, and the lock voltage moved by 0.26 mV at tt, 0.33 mV at ss_hot and 0.05 mV at ff_cold.

Two coarse codes (16 and 40) at vmid fix a band law f = a (code + b)^0.54, and the code where it meets 1.0 GHz is run with its two neighbours at vmid (measure.band_code). The nearest of the three is then run at vmid - 0.1 V and vmid + 0.1 V. This takes 7 oscillator points where the bench took 14, and it chose the same code at every corner.

The search keeps its two settling cycles a block and reads the drift over three cycles (four c1 samples) where it read four. A block's last sample comes before the next block's first edge, so the blocks share that cycle. The ripple run keeps its window (two settling cycles, three cycles read). Both runs end 0.5 ns after their last sample. Reading the drift over two cycles would save 20 ns more, but on the two mismatch samples of the run before it moves the offset by 0.19 ps and 0.48 ps against four cycles, where three cycles move it by 0.08 ps and 0.17 ps. A ripple window from the second cycle over two cycles would save another 20 ns and reads the unsettled ripple at ff_cold (section 2.1).

The bench now simulates 225 ns in five runs (70 ns of oscillator points, a search run of 102.5 ns and a ripple run of 52.5 ns). Its CPU time falls by 37% to 49% a corner at the nominal draw and by 48% and 52% on the two mismatch samples at tt. The sensitivity of section 2.1 leaves nothing else to cut without changing what the figure reads.

### 3.2 Duty bench

The coarse sweep runs codes 16 and 40, and the band law gives a window of three codes, widened as before until it holds 1.0 GHz. The gain points and the duty run are unchanged, so the figure is unchanged wherever the same code is chosen.

### 3.3 Loop bench

Three attempts were made and none is kept, so loop_bench_cpu stays pending.

1. The reference ran at 2.5 ns for its first 35 rises and at 10 ns from the rise that releases (the logic releases on the 34th rise after reset), with reset and the register writes moved to 5 ns and 10 ns. The release run fell from 174 s to 69 s and the bench took 611 s at tt. vctrl had not settled from the register writes at the release (0.90525 V against 0.90509 V before), and overshoot_error_pct rose from 4.30% to 5.31%.
2. The same at 1.5 ns, with reset at 3 ns and the release run stopped 15 ns after a release bound of 70 ns. The bench took 558 s at ss_hot and 698 s at ff_cold. At ss_hot vctrl was still moving by 1.4 mV every 10 ns at the release, and overshoot_error_pct rose from 4.3% to 6.8%. ff_cold stayed over 600 s.
3. The bridge cost of section 2.3 was traced to the presence of any event-driven bridge, which the loop needs while donar_ctrl closes it. Cutting the run to 75 reference cycles would save about 46 s at tt, but the drift read from the same errors rises from 0.16 ps to 0.85 ps, a tail that has not settled (note loop-drift).

Each attempt kept lock at every corner it ran. Both pre-release attempts move the model comparison margins because the bench then starts the step from a state that the register writes have not left.

## 4 Run

All figures are from transistor benches with the drawn core (merged fingers) and the other blocks from their schematics. "Before" is `signoff sim signoff/donar.toml BENCH --corner CORNER` at f7b8aa0, with `--samples 0` for the spur and duty benches, and "after" the same command with the change. CPU seconds are the cpu_s that each bench prints, from runs made one or two at a time on a machine shared with other work. The spur bench's figures are given in the table below.

| Corner | Run | cpu_s | ref_spur_dbc | ripple_tone_mv | ripple_pp_mv | static_offset_ps | kvco_mhz_per_v | code_1ghz | vctrl_lock_v |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | before | 114.0 | -76.94 | 0.1682 | 3.344 | -0.859 | 169.14 | 24 | 0.90494 |
| tt | after | 71.9 | -75.98 | 0.1881 | 3.264 | -0.932 | 168.94 | 24 | 0.90520 |
| ss_hot | before | 110.5 | -77.84 | 0.2817 | 4.156 | -8.526 | 91.07 | 37 | 0.90333 |
| ss_hot | after | 56.8 | -77.92 | 0.2783 | 3.962 | -8.473 | 91.31 | 37 | 0.90366 |
| ff_cold | before | 179.5 | -71.03 | 0.1967 | 4.464 | 3.814 | 285.63 | 15 | 0.98059 |
| ff_cold | after | 94.5 | -70.16 | 0.2181 | 4.457 | 3.729 | 284.87 | 15 | 0.98064 |

The sign-off run takes the spur figure on mismatch samples only. The first two samples at tt (`--samples 2`) are given in the table below.

| Sample | Run | cpu_s | ref_spur_dbc | ripple_tone_mv | ripple_pp_mv | static_offset_ps | kvco_mhz_per_v | code_1ghz | vctrl_lock_v |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | before | 129.4 | -73.26 | 0.2603 | 3.292 | 14.445 | 166.87 | 25 | 0.89916 |
| 1 | after | 62.0 | -74.09 | 0.2369 | 3.255 | 14.766 | 166.77 | 25 | 0.89948 |
| 2 | before | 125.6 | -75.41 | 0.1984 | 3.781 | 24.091 | 170.94 | 24 | 0.85977 |
| 2 | after | 65.6 | -75.21 | 0.2032 | 3.778 | 23.923 | 170.87 | 24 | 0.85990 |

On the samples the bench takes about half its former time. The figure moves by up to 1 dB either way between the two versions, as it does between runs of one version (section 2.1), and stays more than 30 dB inside its limit of -35 dBc.

The duty bench's figures are given in the table below.

| Corner | Run | cpu_s | duty_pct | ring_duty_pct | band_code | vctrl_v | kvco_mhz_per_v |
|---|---|---:|---:|---:|---:|---:|---:|
| tt | before | 43.2 | 49.909 | 49.956 | 24 | 0.90571 | 169.41 |
| tt | after | 32.7 | 49.909 | 49.956 | 24 | 0.90571 | 169.41 |
| ss_hot | before | 45.9 | 50.968 | 49.957 | 35 | 0.90215 | 91.09 |
| ss_hot | after | 30.0 | 50.968 | 49.957 | 35 | 0.90215 | 91.09 |
| ff_cold | before | 60.0 | 49.256 | 49.951 | 15 | 0.96321 | 284.74 |
| ff_cold | after | 39.0 | 49.256 | 49.951 | 15 | 0.96321 | 284.74 |

On the first two mismatch samples at ff_cold (`--samples 2`) the duty bench gave the same figures before and after (duty_pct 49.554 and 50.666, band codes 15 and 16), in 54.8 s and 61.9 s before and 37.4 s and 38.7 s after.

The loop bench's figures are given in the table below, before at tt from the command above, before at ss_hot and ff_cold from the clean-clone run at f18bf58, and the attempts from the same command with each change.

| Corner | Run | cpu_s | lock_error_ps | lock_drift_ps | settle_error_pct | overshoot_error_pct | power_mw | lock_assert_ns |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| tt | before | 804.5 | 3.92 | 0.16 | 3.03 | 4.30 | 5.554 | 580.4 |
| tt | attempt 1 | 610.7 | 3.97 | 0.09 | 3.03 | 5.31 | 5.554 | 580.4 |
| ss_hot | before | 775 | 22.54 | 0.45 | 2.3 | 4.3 | | 420.4 |
| ss_hot | attempt 2 | 558.2 | 22.71 | 0.32 | 2.27 | 6.77 | 6.291 | 420.4 |
| ff_cold | before | 940 | 4.22 | 0.16 | 3.6 | 3.1 | | 580.4 |
| ff_cold | attempt 2 | 698.4 | 4.26 | 0.25 | 3.57 | 3.91 | 5.209 | 590.4 |

## 5 Wall time of the whole run

The CI must stay under 45 minutes on the 8 cores of this machine. The table gives the clean-clone runs of `.ci/run` since the logic's flow bench was added (wall and CPU from `/usr/bin/time`, spec and fault seconds as `signoff run signoff/donar.toml` printed them; every run ended SIGNOFF PASS on both configurations).

| Commit | Wall | CPU | Spec check | Fault check | Loop bench cpu_s (tt, ss_hot, ff_cold) |
|---|---|---:|---:|---:|---|
| f21b348 | 43 min 31 s | 210 min | 1758 s | 798 s | 970, 744, 884 |
| abf1ca1 | 40 min 42 s | 200 min | 1532 s | 853 s | 778, 731, 922 |
| eb4a41a | 49 min 23 s | 246 min | 2027 s | 870 s | 1005, 1026, 1255 |
| aefc516 | 29 min 47 s | 160 min | 1049 s | 694 s | 671, 605, 773 |
| 6267383 | 32 min 56 s | 180 min | 1201 s | 732 s | 886, 733, 791 |
| 7ddb075 | 42 min 2 s | 233 min | 1540 s | 925 s | 1038, 875, 1185 |

abf1ca1 and eb4a41a differ only in documents and in the reasons of `signoff/pending`, and their values.csv files agree in every row, corner and sample. In the run at eb4a41a every bench took 1.1 to 1.6 times its CPU seconds at abf1ca1 (vco 1.2, model 1.2, spur 1.37, duty 1.23, loop 1.29 to 1.40, pump 1.6, flow 1.17), with no other work on the machine and no steal time in vmstat during the run, so the machine itself ran slower.

In the run at eb4a41a the benches started in the order of the specification's rows: vco, model and spur at 0 min (the first bench started at 04:02:05), duty at 10 min, ripple, loop, logic and flow at 13 min. Every bench but the loop had ended by 29 min (flow last), and the loop at ff_cold ran until 34 min (file times of the run's folders). The spec check's wall time is therefore the wait for a free slot after the rows before the loop (vco, model, 24 spur and 30 duty samples and ripple, about 13 min at that speed) plus the loop bench at ff_cold (about 21 min), and the fault check adds about 15 min.

The attempts at the CI's time are those of section 3: the spur and duty benches were shortened (kept, about half their CPU seconds), and three attempts at the loop bench did not keep its figures (section 3.3). The order in which signoff starts the benches follows the locked rows, and the loop bench cannot run its corners in parallel threads under the rule of one thread an ngspice run, so the loop bench's time at ff_cold stays on the critical path. The CI meets its 45 minutes with about 4 minutes to spare on the faster runs and misses it when the machine runs about a fifth slower; ci_wall_time stands in `signoff/pending` with both figures.

The locked limits were then reordered to list the transistor loop's rows first and the flow's next,
and the fault dac_msb_half was aimed at the dac bench, which reads the band step across the MSB at
four codes in about 11 CPU s a corner (note fault-dac-step), instead of the vco bench. In the
clean-clone run at aefc516 the loop bench's three corners, the logic and the flow started together
at the start of the spec check (11:34:18), every bench had ended by 11:51:42, and the loop at
ff_cold ended at 11:47:25, so it was no longer the last to end. The fault check ran dac_msb_half
and race_inverted beside v2i_resistor, whose model bench ran its three corners two at a time
(11:51:52 to 12:03:21), so the model bench under that fault now sets the fault check's time. The
whole run took 29 min 47 s and 160 CPU minutes, and gave the same figure in every row as the run at
abf1ca1. Its benches took 0.83 to 1.0 times their CPU seconds at abf1ca1, and at the speed of the run
at eb4a41a (1.23 times the CPU of abf1ca1) the same run is estimated at about 37 minutes. The
ci_wall_time row was removed from `signoff/pending`.

The run at 6267383, whose benches take their band and figure lines from shared helpers (the band
lines checked equal to the former ones for every code, and the vco, dac and duty deck text checked
identical), gave the same values.csv as the run at aefc516 and took 32 min 56 s and 180 CPU minutes.

The run at 7ddb075 carries the loop filter fitted to the whole vctrl node (note loop-margin-node)
and the vco, osc and spur benches fed by donar_bias with the divider's real clock load (note
bench-bias-loads). It took 42 min 2 s and 233 CPU minutes, over the plan's 200. The vco bench took
463 to 700 CPU s a corner (295 to 379 at aefc516), the spur bench 2582 s for its 24 samples (1551),
the model bench 447 to 477 s (327 to 346) with its node runs, and the loop bench 875 to 1185 s.
Two model runs of `make crossings` shared the machine for the last ten minutes of the fault check,
so its 925 s is an upper bound. The row ci_cpu_budget stands in `signoff/pending` for it.


## 6 Hold from the logic and the restored truncation tolerance

The run at 295d331 carries the loop bench with hold and en from donar_ctrl (note loop-hold-handover), xtrtol=7 in every deck with XSPICE devices (note xtrtol), and the logic's bridges and the reference edges off ngspice's step lattice (note loop-search-timestep). Its loop bench took 1697, 1623 and 2080 CPU s at tt, ss_hot and ff_cold, against 1038, 875 and 1185 s at 7ddb075, although xtrtol alone takes 24% off the same bench (2293 s against 1751 s at tt, side by side). The rise comes with the new start, whose part in it was not traced: the bias now starts on the logic's en, the release kicks vmid, and as before every corner simulates the time up to the release twice (the release run and the closed loop). That clean-clone run shared the machine with three `make search` runs for its first half hour; its spec check took 3475 s and its flow bench hit signoff's default 30-minute time-out in detailed routing, so the run ended in error and its totals are not a record. The flow bench now has 60 minutes (signoff/donar.toml).

The attempts at ci_cpu_budget so far: the shortened spur and duty benches (kept, section 3), the dac_msb_half fault aimed at the dac bench (kept, section 5), and xtrtol (kept; 24% of the loop bench, 9% of the model bench's XSPICE part, 8% of the logic bench). The next saving in view is the loop bench's duplicated run up to the release, which a deck that can place its reference from the release alone would remove.

That run is now simulated once, in a run that pauses to place its reference (note loop-single-run). At tt the bench took 702.3 CPU s with two runs and 578.6 s with one, the release run's 140 s less, and 557, 505 and 634 s at tt, ss_hot and ff_cold when the three corners ran at once.

## 7 Run at 3b86fd4 and the record of clean-clone runs

The clean-clone run at 3b86fd4 (a fresh clone with shared/ beside it, CI=true, an empty HOME, `/usr/bin/time -v bash .ci/run` on an otherwise idle machine) took 30 min 43 s of wall time and 190 CPU minutes (11,133 s user, 281 s system) on 8 cores, with a spec check of 1403 s and a fault check of 366 s. It meets the 200 CPU minutes and the 45 minutes, and the loop bench took 480, 471 and 576 CPU s at tt, ss_hot and ff_cold, under the 600 s of review finding R12. A second clean-clone run, at fc18aa1 with the same benches, took 32 min 50 s and 205 CPU minutes (11,998 s user, 297 s system), with the loop bench at 571, 553 and 705 CPU s. Both margins lie within the spread of the runs, so ci_cpu_budget and loop_bench_cpu stay in the pending list with both figures. Two changes made the difference: the loop bench simulates the time up to the release once (1527 CPU s at the three corners in this run; at tt 702 s with two runs against 579 s with one, note loop-single-run), and the fault v2i_resistor reruns the loopfit bench (note fault-v2i-short-bench), so the fault check fell from 925 s (7ddb075) to 366 s. The loopfit bench adds 357 CPU s to the spec check, and the other benches, now fed by donar_bias with its vmid buffer, took within 15% of their CPU seconds at 7ddb075 (vco 1680 s against 1593 s, spur 2399 s against 2582 s, duty 1137 s against 1052 s). The runs of the whole CI recorded so far are given below.

| Run | Commit | Cores | Wall | CPU | Spec check | Fault check | Verdicts |
|---|---|---|---|---|---|---|---|
| `.ci/run` | 0dfae5c | 8 | 26 min 50 s | 176 min (10,267 s user, 268 s system) | 1293 s | 220 s | PASS, OPEN (model_overshoot at ff_cold, quadrature rows not built) |
| `.ci/run` | 66a4b0d | 8 | 37 min 34 s | 242 min (14,176 s user, 319 s system) | 1786 s | 345 s | PASS, OPEN (model_overshoot at ff_cold, quadrature rows not built) |
| `.ci/run` | 93c7e9b | 8, with small builds (netlisting, synthesis) beside it in its last half hour | 40 min 12 s | 251 min (14,711 s user, 346 s system) | 1841 s | 440 s | PASS, OPEN (model_overshoot at ff_cold, quadrature rows not built) |
| `.ci/run` | b130db4 | 8, shared for about its first 30 min with `make integration` runs (three ngspice runs at a time) | 46 min 24 s | 242 min (14,179 s user, 317 s system) | 2328 s | 370 s | PASS, OPEN (model_overshoot at ff_cold, quadrature rows not built) |
| `.ci/run` | fc18aa1 | 8 | 32 min 50 s | 205 min (11,998 s user, 297 s system) | 1520 s | 359 s | PASS, OPEN (as at 3b86fd4) |
| `.ci/run` | 3b86fd4 | 8 | 30 min 43 s | 190 min (11,133 s user, 281 s system) | 1403 s | 366 s | PASS, OPEN (model_overshoot at ff_cold, quadrature rows not built) |
| `.ci/run` | 295d331 | 8, shared for its first 30 min with three `make search` runs | not finished when recorded | not recorded | 3475 s | not recorded | donar_osc PASS; donar ERROR: the flow bench timed out at signoff's default 30 minutes in detailed routing, so its six logic rows gave no value (every other row as in signoff/pending) |
| `.ci/run` | 7ddb075 | 8 | 42 min 2 s | 233 min (13,615 s user, 384 s system) | 1540 s | 925 s | PASS, OPEN (quadrature rows not built) |
| `.ci/run` | 6267383 | 8 | 32 min 56 s | 180 min (10,524 s user, 300 s system) | 1201 s | 732 s | PASS, OPEN (quadrature rows not built) |
| `.ci/run` | aefc516 | 8 | 29 min 47 s | 160 min (9,334 s user, 284 s system) | 1049 s | 694 s | PASS, OPEN (quadrature rows not built) |
| `.ci/run` | eb4a41a | 8 | 49 min 23 s | 246 min (14,378 s user, 382 s system) | 2027 s | 870 s | PASS, PASS |
| `.ci/run` | abf1ca1 | 8 | 40 min 42 s | 200 min (11,650 s user, 346 s system) | 1532 s | 853 s | PASS, PASS |
| `make check-two-cores` (pip install before it, untimed) | e252c43 | 2 (taskset to two cores, `signoff run -j 2`) | 1 h 40 min 40 s | 193 min (11,278 s user, 324 s system) | 4523 s | 1445 s | PASS, PASS |
| `.ci/run` | f21b348 | 8 | 43 min 31 s | 210 min (12,285 s user, 343 s system) | 1758 s | 798 s | PASS, PASS |


## 8 The fit's oscillator table timed from the corner's speed

The block fit (donar/fit.py) runs in the loop, model and loopfit benches at every corner and in
the fault v2i_resistor, twelve times in a CI run. In the model bench at tt at 1566a4f
(`signoff sim signoff/donar.toml model --corner tt`, file times of its run folder) the fit took
about 145 s of the bench's 507 CPU s: fit_osc 76 s, fit_pfd 32 s, fit_osc_other 20 s, fit_div 8 s,
and the bias, node and pump runs 10 s together. The rest went to the logic's relock runs (115 s),
the jitter estimate (204 s, of which three kicked transients of 55 s each) and the cold start (24 s).

fit_osc ran its 30 oscillator points timed from the typical law alone, which leaves room for any
corner (1.3 times faster and 0.6 times slower), so each point held about 1.5 times the time
steps of a point timed from the corner's speed. The table is now timed as the vco bench's band
table is, from two points at the DAC's ends (vco.timed, one copy for both). The loopfit bench,
which is the fit and the linear loop alone, gave the figures below (`signoff sim
signoff/donar.toml loopfit --corner tt,ss_hot,ff_cold -j 3`, before at 1566a4f and after at
ff1c603, run side by side).

| Corner | cpu_s before | cpu_s after | fit_osc before (s) | fit_osc after (s) | bandwidth_max_mhz before | after |
|---|---:|---:|---:|---:|---:|---:|
| tt | 119.6 | 110.2 | 71 | 55 | 8.5779 | 8.576 |
| ss_hot | 122.1 | 106.9 | 69 | 53 | 7.7206 | 7.7177 |
| ff_cold | 146.3 | 133.8 | 95 | 73 | 9.1024 | 9.1018 |

Every fitted figure moved in its fourth digit or less. Over the twelve fits of a CI run this
saves about 150 CPU s, some 1% of the run. Merging the fit's runs into one ngspice session, the
fix that design review finding R12 names, was also measured before it was tried: loading the
models and the netlist takes about 0.6 s of a run of the oscillator bench and about 2 s of a run
of the spur bench's whole circuit, so one session per fit would save about 10 s a fit. What is
left is simulated time, and every bench whose time could be cut without moving its figure has
been cut (sections 3 and 6). The runs of the whole CI differ by up to 1.23 times in CPU for the
same benches (section 5), so a run near 200 CPU minutes can fall either side of the budget.
