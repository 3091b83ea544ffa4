# fault-v2i-short-bench: the V2I fault on the fitted loop alone

## 1 Failure

The planted fault v2i_resistor (RV at half its length in the schematic and the layout script) was
aimed at bandwidth_high, a row on model.bandwidth_max_mhz, so the fault check reran the whole model
bench at every corner. On the faulted copy that bench took 489, 490 and 518 CPU s at tt, ss_hot and
ff_cold, 1497 s in all, and the fault check waited on it (note ci-cpu, section 5).

## 2 Cause

The fault shows in the fitted linear loop, whose bandwidth follows the V2I gm. The model bench
spends most of its time after that figure is known. In its faulted run at ss_hot the block fit took
115 s of wall time, the other-temperature fit 22 s, the cold start with the logic 27 s, the node run
at the least-margin point 4 s, the phase step 2 s, the relock pairs 108 s and the jitter estimate
211 s (file times of the run folder).

## 3 Fix

A command bench, loopfit (donar/loopfit.py), simulates the same cells as the model bench. It runs
the block fit at the corner without the other-temperature fit, takes the band codes from the search
rule at vmid, and prints the fit's residuals and the sweep of the fitted linear loop over every mode,
band and icp trim: bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg, loop_product_min,
loop_product_max and cpu_s. The sweep and its printing are the model bench's own (model.report_sweep),
which the model bench still calls before its node run, so its output is unchanged. The node run
(about 4 s) is left out because its figures are not those of the fitted loop.

The project's row fit_bandwidth_high holds loopfit.bandwidth_max_mhz at 10 MHz at most, the bar of
bandwidth_high, and v2i_resistor now fails that row. bandwidth_high and the other model rows still
judge the model bench in the spec check.

The model bench takes its codes from the logic's search in its cold-start runs, which can differ
from the search rule's by a code (N = 8 at ss_hot on the faulted copy, 16 against 17). The codes
place only the lock points inside the tracker window, and the extremes of the sweep lie at the
window's ends (the greatest bandwidth at N = 6, v_high and icp 5 in the run logs of ff_cold as built
and of ss_hot and ff_cold faulted), so both benches give the same loop figures in section 4.

## 4 Runs

The figures below are from `signoff sim signoff/donar.toml loopfit --corner CORNER` at b56a3c4, and
on a copy of it with the fault's patch applied and `make all` run in it (model, fitted to the
extracted core and the schematic blocks). The machine was shared with other ngspice runs.

| Corner | Copy | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg | fit_bandwidth_high | cpu_s |
|---|---|---:|---:|---:|---|---:|
| tt | as built | 5.551 | 8.578 | 60.00 | met | 121.3 |
| ss_hot | as built | 4.824 | 7.721 | 63.36 | met | 116.8 |
| ff_cold | as built | 6.014 | 9.103 | 55.27 | met | 148.4 |
| tt | v2i_resistor | 11.794 | 20.878 | 54.42 | missed | 114.9 |
| ss_hot | v2i_resistor | 10.258 | 18.811 | 55.85 | missed | 122.7 |
| ff_cold | v2i_resistor | 12.441 | 21.681 | 53.20 | missed | 155.6 |

The design's figures equal the model bench's in the CI run at 7ddb075 at every corner (note
loop-margin-node, section 4), and the faulted figures equal those of `signoff sim
signoff/donar.toml model --corner CORNER` on the faulted copies, whose cpu_s is given in section 1.
The fault takes 393 CPU s over the three corners where it took 1497 s, about a quarter.
