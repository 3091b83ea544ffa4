# loop-release-agreement: model against the transistor loop after the logic's release

## 1 Failure

With hold from donar_ctrl, the loop bench compares the transistor loop with the model from the
logic's release, with the first reference rise about 1 ns ahead of fb's first edge. The rows
model_overshoot and model_settling (at most 20%) missed: overshoot errors of 42.7, 44.9 and 70.0%
at tt, ss_hot and ff_cold, and a settling error of 31.0% at ff_cold (note loop-hold-handover).

## 2 Causes

Three causes were found, in the order they were mended.

1. vmid jumped by 120 to 155 mV at every release, because the pump's hold buffer couples its tail
   step into a vmid that had 85.5 kOhm of ladder behind it (design review finding R29, note
   bias-vmid-buffer). The area of vmid's excursion over the 100 ns after the release was 3.79,
   5.12 and 2.90 V ns (row vmid_release_area, at most 0.1 V ns).
2. The fitted band law leaves the model's lock point 48 mV above the transistors' at ss_hot (code
   36, 0.814 V against 0.766 V, figure model_lock_offset_mv). The oscillator gains only 88 MHz/V
   at that code, so a 0.4% residual of the law moves the lock point that far. The fit's own
   transistor points at code 36 (982.85 MHz at 0.57 V and 1007.89 MHz at 0.855 V, fit_osc.log of
   the loop bench at ss_hot) put 1.0 GHz at 0.765 V, where the loop locks. Released from the
   transistors' vctrl (0.855 V), the model started 41 mV from its lock point where the
   transistors started 89 mV from theirs, so it began with half their frequency error.
3. After vmid was buffered, the window comparators of donar_vmon still moved the ladder's mid tap
   through vrefhi (-19 to +49 mV at ss_hot) while vctrl crossed the window, and the buffer
   followed the tap (0.140 V ns at ss_hot).

## 3 Attempts

Every figure is from `signoff sim signoff/donar.toml loop --corner tt,ss_hot,ff_cold -j 3` at the
commit named (schematic blocks, extracted core). Attempt 1 ran on a merge of 5534ae6 with the
buffer's commit ba25899, whose cells and benches are those of 5f8cb5c. The error is that of the row (model against
transistors, in percent of the transistors' figure).

| Attempt | Commit | Overshoot error tt, ss_hot, ff_cold (%) | Settling error (%) | vmid area (V ns) |
|---|---|---|---|---|
| Before | d76cad3 | 42.7, 44.9, 70.0 | 18.2, 17.0, 31.0 | 3.79, 5.12, 2.90 |
| 1. vmid buffer in donar_bias | 5f8cb5c | 12.2, 43.5, 30.4 | 10.0, 13.3, 16.0 | 0.087, 0.140, 0.065 |
| 2. model released as far from its lock point as the transistors | 9456250 | 17.8, 15.1, 25.6 | 10.0, 6.7, 12.0 | same as 1 |
| 3. buffer fed by a divider of its own | 25838d9 | 17.0, 14.1, 27.3 | 10.0, 6.7, 16.0 | 0.042, 0.059, 0.030 |

Attempt 2 changes the comparison, not the circuit. Each loop is now released as far from its own
lock point as the transistors were at their release (model.release_start), so both start with the
same frequency error and the same 1 ns step. The band law's residual stays visible as
model_lock_offset_mv (-2.3, 47.8 and 0.7 mV). The locked start of the earlier bench compared the
loops in the same way, each from its own lock point.

After attempt 3, model_settling and vmid_release_area are met at every corner, and model_overshoot
is met at tt and ss_hot. At ff_cold the transistors overshoot 11.28% against the model's 8.20%.

## 4 What remains at ff_cold

The two loops part in the first cycles after the first reference rise. The phase error falls by
149, 140 and 128 ps in the first three cycles on transistors and by 225, 194 and 159 ps in the
model (loop.wrdata and release_step_000.wrdata of the ff_cold run of attempt 3). During the first
up pulse vctrl peaks at 1.211 V on transistors and at 1.305 V in the model, so the proportional
path through R lifts the frequency less on transistors. The pulse is about as long as R times
the node's C2 (11.4 kOhm and 220 fF, 2.5 ns), so the peak follows the node's capacitance and the
rise of the pump current over the first nanosecond, both above the lock point where the model's
C2 was fitted. Which of the two it is was not traced. model_overshoot stays in the pending list at
ff_cold with these figures after three attempts. The next step is an ac run of the vctrl node and
a pulse run of the pump at 1.0 to 1.3 V at ff_cold, and a C2 or pump rise in the model fitted from
them.
