# Time-step jitter on the feedback edge

With a plain 20 ps step bound, the phase-step run of `model/loop.sp` at N = 10 showed 9.6 ps rms of error spread in the last 30 reference cycles and a 4.1 ps mean offset, against a noiseless loop. The divider clock enters through an `adc_bridge`, which sees the oscillator's crossing only at the next time point, so each fb edge was late by a random part of one step.

The oscillator model now calls `$bound_step` with half the time to its next output crossing, down to `edge_step` (1 ps). The same run then gave 0.09 ps rms and a 0.52 ps offset, at 6.3 s of CPU instead of 3.4 s. Settling to 50 ps moved from 370 ns to 360 ns and the overshoot from 17.0 % to 17.5 %. These figures come from the behavioural model.
