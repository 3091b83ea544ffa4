# loop-single-run: the loop bench simulates up to the release once

## 1 Failure

The loop bench ran the closed transistor loop twice up to the logic's release at 350.6 ns. A release run found fb's first edge after the release, and the closed-loop run then repeated the same 350 ns from the start with the next reference rise moved 1 ns ahead of that edge. At tt the release run took about 140 of the bench's 702 CPU s, and the bench stands over its CPU cap (loop_bench_cpu in `signoff/pending`, note ci-cpu).

## 2 Cause

fb rises on the divider's tenth counted clock edge after the release, so its first edge depends on the oscillator's phase at the release and on its period over the next cycles, which vmid's kick at the release stretches by about 2% at tt (note loop-hold-handover). The reference rise 1 ns ahead of that edge comes only about 9 ns after the release, so it cannot be written into the deck before the run.

## 3 Fix

One run stops three times (ngspice's `stop when` and `resume`), and at the first two stops a short placement in Python, started by the run's `shell`, writes the script that the run sources to alter its reference. The stops are given in the table below.

| Stop | Condition | Placement |
|---|---|---|
| Release | div_rst below vdd/2 after 10.2 ns, or 380 ns reached (which fails) | The reference ends after the cycle that releases, with one more corner 7.151 ns after the release. |
| Count | 7 ns after the release | fb's first edge is predicted, and the reference runs from 1 ns ahead of it for 85 cycles. |
| End | 85 cycles after the first placed rise | |

The divider's first counted edge is the last divclk rise before its first stage's output (xpll.xdiv.q0) first rises after the release, so the divider itself decides when the release and a clock edge nearly coincide. From the oscillator crossing (outp less outn) that clocks that edge, six or seven crossings have been simulated at the count stop. A parabola through the last five gives the tenth, which follows the period's drift as vmid recovers, and the divider's delay from the oscillator's crossing to fb, which the fit measures at the corner (512 ps at tt), is added. The first phase error measured, from that reference rise to fb's first edge, is the step given to the model's release run (model.release_step), so that both loops see the same step, and the bench fails if it lies more than 0.1 ns from 1 ns. The prediction came 17.9, -11.5 and 34.0 ps from fb's edge at tt, ss_hot and ff_cold.

An alter of a paused source changes its values at once but not its breakpoints. ngspice 45 sets a PWL or PULSE source's next corner as a breakpoint only when the run reaches the corner that it set last. A PULSE source whose delay was altered in a pause of a test deck therefore took none of its new corners as time points (each was missed by 2 to 8 ps). The bench alters the reference's own PWL instead, and each alter keeps the old points up to the stop and the corner set next, with no new corner before it. At the release stop that corner is the fall of the releasing cycle, and at the count stop it is the extra corner that the first alter placed just after the stop. loop.rearm_check refuses any other alter. Two more limits of ngspice shaped the script. An alter line with the 980 numbers of the reference is refused ("too many args"), so the points are set in a vector by `let` lines and the alter takes the vector. A `stop` set inside a sourced script does not outlast it, so the script leaves the next stop's time in a vector (count_at, run_end) that the deck's own `stop` line reads. logic.simulate now expects the number of stops that a deck makes. tests/test_loop.py runs a pause and an alter on a small deck and checks that every new corner is a time point, and checks the counted edge, the prediction and rearm_check on known waveforms.

The reference keeps its 151.3183 ps edges, written to 10 digits in the deck and in the alters (note loop-search-timestep).

## 4 Check against the two-run bench

The single-run deck at tt was run once with the step placed at the two-run bench's own reference rise (359.6573 ns, from its release run), the placement's prediction being replaced by that run's fb edge. The table compares it with the two-run bench at d76cad3 (schematic blocks, extracted core).

| Figure | Two-run bench | Single run, same step |
|---|---|---|
| fb edges after the release (86) | | each within 0.45 ps |
| phase error by reference cycle (86) | 999.5, 991.5, 906.4, 780.2 ps, ... | each within 0.45 ps |
| placed reference corners that are time points | | 341 of 341 |
| transient time points | 62444 | 62456 |

The single run as the bench makes it, with its own prediction, placed the step 17.9 ps longer at tt. fb's first edge after the release came within 0.2 ps of the two-run bench's, and the phase errors of the first cycles were 18.0, 14.5, 12.0 and 9.1 ps larger, within 0.3 ps of the two-run bench's from the 41st cycle on. The figures at tt are given in the table below.

| Figure | Two-run bench | Single run |
|---|---|---|
| initial_error_ps | 999.5 | 1017.4 |
| lock_error_ps, lock_drift_ps | 0.478, 0.258 | 0.525, 0.271 |
| settle_ns, overshoot_pct | 330, 24.85 | 330, 24.82 |
| model_settle_ns, model_overshoot_pct | 270, 14.23 | 270, 14.38 |
| settle_error_pct, overshoot_error_pct | 18.18, 42.71 | 18.18, 42.08 |
| power_mw, f_out_mhz | 5.535, 1000 | 5.535, 1000 |
| vctrl_release_v, vctrl_lock_v | 0.8986, 0.9107 | 0.8986, 0.9107 |
| lock_assert_ns, lock_held, lol_end | 600.4, 1, 0 | 600.4, 1, 0 |

## 5 CPU time

The bench now prints its CPU seconds by part (fit, transistor run, model step), and the table below gives them at tt. The parts of the two-run bench are taken from its files' times, since it runs one thread at a time.

| Run at tt | Fit | Transistor runs | Model step | cpu_s |
|---|---|---|---|---|
| Two-run bench, beside two to five other ngspice runs | about 115 | about 140 (release run) and 446 (closed loop) | about 2 | 702.3 |
| Single run, beside four to six other ngspice runs | 131 | 447 | 1 | 578.6 |
| Single run, three corners at once | 141 | 415 | 1 | 557.0 |

At ss_hot and ff_cold, in the same three-corner run, the bench took 504.8 s (fit 125, transistor run 379) and 634.2 s (fit 163, transistor run 470). The run up to the release is now simulated once, which saves the release run's 140 s, about 18% of the bench at tt. It still exceeds the 600 s cap at ff_cold, so loop_bench_cpu stays in `signoff/pending`.

## 6 vmid after the release

The bench saves xpll.vmid and prints loop.vmid_area_vns, the area of |vmid - settled| over the 100 ns after the release, and loop.vmid_peak_mv, its largest value there. The settled value is vmid's time average over the last 16 reference cycles of the run, in lock (measure.excursion). The row vmid_release_area holds the area to at most 0.1 V ns (design review finding R29). The figures are given in the table below (schematic blocks, extracted core).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vmid_area_vns (row at most 0.1) | 3.787, missed | 5.123, missed | 2.904, missed |
| vmid_peak_mv | 144.0 | 163.0 | 134.1 |
| peak, after the release (ns) | 4.0 | 4.7 | 3.4 |
| settled vmid (V) | 0.9001 | 0.8559 | 0.9447 |
| vmid just before the release (V) | 0.8999 | 0.8558 | 0.9447 |

The settled value lies within 0.2 mV of vmid before the release, so the figure does not hang on the choice. The areas are 5 to 11% above the 3.6, 4.6 and 2.6 V ns of design review finding R29. Over the first 60 ns they are 3.64, 4.85 and 2.83 V ns. The cause is the kick of donar_cp's vmid buffer at the release (note loop-hold-handover), and the mend belongs to the circuit (vmid at a low impedance where the oscillator and the pump take it), not to this bench. vmid_release_area stands in `signoff/pending` until then.

The bench's other figures at the three corners, from the same run, are given in the table below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| initial_error_ps | 1017.4 | 988.1 | 1033.5 |
| lock_error_ps, lock_drift_ps | 0.52, 0.27 | 17.72, 1.37 | 7.01, 0.22 |
| settle_ns, model_settle_ns | 330, 270 | 470, 390 | 290, 210 |
| overshoot_pct, model_overshoot_pct | 24.8, 14.4 | 49.6, 27.3 | 24.8, 7.8 |
| settle_error_pct, overshoot_error_pct | 18.2, 42.1 | 17.0, 45.0 | 27.6, 68.5 |
| power_mw | 5.535 | 6.223 | 5.210 |
| vctrl_release_v, vctrl_lock_v | 0.8986, 0.9107 | 0.8540, 0.7735 | 0.9442, 0.9705 |
| lock_assert_ns, lock_held, lol_end | 600.4, 1, 0 | 650.4, 1, 0 | 600.4, 1, 0 |
| start_code | 24 | 36 | 15 |

## 7 Runs

The runs are given in the table below, all on this machine with one ngspice thread each.

| Run | Command |
|---|---|
| Two-run bench at tt | `signoff sim signoff/donar.toml loop --corner tt` at d76cad3 |
| Single run at tt | `signoff sim signoff/donar.toml loop --corner tt --out build/signoff/loop_after_tt` |
| Single run at three corners | `signoff sim signoff/donar.toml loop --corner tt,ss_hot,ff_cold -j 3 --out build/signoff/loop_corners` |
| Single run at tt with the two-run step | the tt deck of the single run, run directly in ngspice with signoff's start-up file and the placement's prediction replaced by 360.6573 ns |
