# xtrtol: ngspice's truncation tolerance restored in the decks with XSPICE devices

## 1 Failure

Any XSPICE device in a deck makes ngspice cut its truncation tolerance trtol from 7 to 1, and the log says "Reducing trtol to 1". Every deck of the loop bench (the logic through d_cosim and its bridges), of the model bench (the behavioural detector and divider, and the logic in the cold start) and of the logic bench carries such devices, so each took shorter and more rejected steps than its accuracy needs. The fit decks hold only transistors and the model's Verilog-A blocks, and were not affected (their logs carry no such line).

## 2 Cause

ngspice lowers trtol whenever a deck holds an XSPICE device, whatever the rest of the deck; its variable xtrtol sets the value used then. The analog parts of these decks carry their own truncation estimates and the event outputs set breakpoints, so the question is only whether the figures hold at the default of 7, which the runs below answer.

## 3 Fix

`set xtrtol=7` stands in the control section of every such deck: the loop bench's release and closed-loop runs and the search run (loop.run_control), the model's runs (model.run_netlists) and the logic bench's loop and band decks (logic.loop_deck, logic.band_deck). Each log now says "Override trtol to 7 for xspice 'A' devices".

The figures before and after are below, from `signoff sim signoff/donar.toml BENCH --corner tt` on the same tree with and without the line (a copy of the tree with the line removed), run side by side on a machine loaded with five to eight ngspice runs, so the CPU seconds carry that load (model bench, transistors only in its fit and jitter parts).

### Model bench, tt

| Figure | trtol 1 | xtrtol 7 |
|---|---|---|
| relock_ns | 625 | 625 |
| cold_lock_ns | 2140 | 2140 |
| bandwidth_min_mhz | 5.551 | 5.551 |
| bandwidth_max_mhz | 8.578 | 8.578 |
| phase_margin_deg | 60.00 | 60.00 |
| jitter_ps | 7.337 | 7.337 |
| step_settle_ns | 280 | 280 |
| step_overshoot_pct | 17.73 | 17.66 |
| relock pairs that moved | | 4 of 20, by one reference cycle (10 ns) each way |
| jitter_cpu_s (no XSPICE device) | 557.8 | 557.6 |
| cpu_s | 1153.9 | 1098.1 |

The relock figures are counted in whole reference cycles, so a move of one cycle is the run-to-run resolution; the greatest relock time and every row hold. The part of the bench with XSPICE devices (its cpu_s less the jitter runs) took 596 s before and 540 s after, 9% less.

### Logic bench

| Figure | trtol 1 | xtrtol 7 |
|---|---|---|
| checks, failures | 283, 0 | 283, 0 |
| cold_start_worst_ns | 2135.0 | 2135.0 |
| relock_worst_ns | 555.0 | 555.0 |
| track_10_peak_error_ps | 68.98 | 67.62 |
| track_6_peak_error_ps | 144.07 | 145.36 |
| track_6_icp3_peak_error_ps | 143.71 | 145.66 |
| cpu_s | 524.5 | 480.5 |

One relock pair (8 to 6) moved by one reference cycle and the tracking peaks by 2% at most, inside the bench's checks; its steps are bounded by its 50 ps bound more than by truncation, so it saves 8%.

### Loop bench, tt

| Figure | trtol 1 | xtrtol 7 |
|---|---|---|
| lock_error_ps | 0.63 | 0.48 |
| lock_drift_ps | 0.01 | 0.26 |
| initial_error_ps | 999.6 | 999.5 |
| settle_ns | 330 | 330 |
| overshoot_pct | 25.6 | 24.8 |
| power_mw | 5.533 | 5.535 |
| lock_assert_ns | 600.4 | 600.4 |
| vctrl at the release (V) | 0.8986 | 0.8986 |
| model_settle_ns, model_overshoot_pct | 270, 14.24 | 270, 14.23 |
| release run (wall, same start) | 9 min | 6 min |
| cpu_s | 2292.8 | 1750.9 |

Every figure holds within the bench's own spread (the lock error and drift are below a picosecond and move by fractions of one between runs of any change), and the bench takes 24% less CPU. The search run (note loop-search-timestep) runs with it too.

## 4 Runs

The model and logic runs above were made on this tree and a copy of it without the line, at 21:43 to 22:28 on 2026-12-23. The loop bench's pair was run the same way at 23:19 to 00:02 on the tree with hold and en from donar_ctrl (note loop-hold-handover).
