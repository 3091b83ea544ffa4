# loop-cosim-start: vctrl pulled off its preset before the logic's first clock edge

## 1 Failure

With donar_ctrl placed in the transistor loop deck through d_cosim, vctrl left its preset of 0.8799 V at once. It fell to 0.806 V by 5 ns and came back along the filter's R C1 to 0.8714 V, where it stayed until the release, 8.5 mV low. The reference then rose first at 5 ns, as in the logic bench.

## 2 Cause

d_cosim drives every output low from the operating point until the Verilator model is first evaluated, and the model's resets act on the first reference edge. Until then div_rst and pfd_clr were low, so the divider ran and the detector was live from the operating point, and the pump sank current from vctrl for about 5 ns. A fall of rst_n at 50 ps left the outputs low all the same, because the model's registers start at 0, only the reset synchroniser sees that edge, and the other registers reset on a clock edge.

## 3 Fix

The reference rises first at 0.2 ns, so the logic drives its reset values after about 0.6 ns. vctrl then settles at 0.8783 V before the release, 1.6 mV under the preset, which is within 0.2 mV of the loop's own vctrl in lock (0.8784 V), so the step starts with no measurable frequency error.

The loop bench's figures at tt before and after the logic was placed in the deck are below.

| Figure | Sources release the loop | donar_ctrl releases the loop |
|---|---|---|
| lock_error_ps | 6.28 | 2.32 |
| lock_drift_ps | 0.30 | 0.07 |
| initial_error_ps | 1011.5 | 1000.1 |
| settle_ns (model 330) | 300 | 310 |
| overshoot_pct (model 21.8) | 24.9 | 25.9 |
| settle_error_pct | 10.0 | 6.5 |
| overshoot_error_pct | 12.3 | 15.8 |
| power_mw | 5.02 | 5.02 |
| lock_assert_ns | | 580.4 |
| vctrl at the release (V) | 0.8799 | 0.8783 |
| cpu_s | 330 | 708, 747 |

The step is now exactly 1 ns, because the run that times fb's first edge is the same deck as the loop up to that edge. Before, it was timed in the oscillator chain with vctrl from a source, and the loop met it 11.5 ps later. The final error moved from 6.0 ps to 2.3 ps. The deck now also carries the logic's pin loads on fb and perr and takes the time steps that d_cosim brings, and no run has separated the two. The overshoot is counted from zero, so the smaller final error adds to it. Counted from the final error, the overshoot is 25.6% before and 26.2% after, so about half of the change of 1.0 point comes from the final error and half from the response itself. Every loop row is still met, overshoot_error_pct with less margin than before.

The CPU time more than doubles. About 350 ns pass between reset and the release (bias wait of 20 cycles and hold settle of 6), and the deck runs twice up to fb's first edge. With d_cosim in the deck ngspice also takes about two short steps in every oscillator period, 22 a nanosecond against 2 without it, whichever of the logic's inputs are bridged. This puts the bench over the 10 minutes a corner of the design review's CPU budget.

## 4 Run

`signoff sim signoff/donar.toml loop --corner tt` once before and twice after, with the same figures in both runs after (schematic). The start-up was followed in the release deck of the bench, run directly in ngspice at tt for 200 ns with the logic's outputs and vctrl saved. The step counts come from 80 ns of the same deck with the logic, with its band, ratio and pump pins from sources, with its fb, perr, vlo and vhi inputs tied low, and without the logic.
