# loop-hold-handover: the transistor loop released by its logic's hold

## 1 Failure

The loop bench drove hold low and en high from sources, and started the closed loop from a vctrl preset at the model's lock point. The hold switches of donar_cp (which tie vctrl and C1 to vmid until the release) therefore never opened on transistors, and neither did the bias start on the logic's en. A polarity or one-cycle fault on hold would have passed the loop bench (design review finding R22).

## 2 Cause

The logic's hold ties vctrl to vmid until the release, so the run cannot start from a preset vctrl, and its en starts the bias 60 ns after the reset ends (at 80.6 ns in the bench), so the bias is not up at the operating point. The bench had taken both from sources to keep the preset start.

## 3 Fix

hold and en of the loop deck are the logic's outputs. The bias starts on the logic's en, and the hold switches tie vctrl and C1 to vmid through the bias wait (20 reference cycles) and the hold settle (6 cycles). They open with div_rst and pfd_clr on one reference edge. The loop starts from there: the first reference rise after the release is still placed 1 ns ahead of fb's first edge, from a first run up to that edge (the release run).

At tt vctrl dips to 0.609 V while vmid comes up with the bias, and is 0.8986 V at the release (350.6 ns), against the preset of the former bench at the model's lock point (0.908 V in the model). The open-loop presets are gone, with the vctrl sweep that made them.

The model's side of the comparison changes with the start. It was a step applied to the model locked at its own lock point. It is now model.release_step: the model is held at the band code with vctrl and C1 at the transistors' vctrl at their release, released 0.39 ns after a reference rise, and its first reference rise after the release comes 1 ns ahead of its own first fb edge (found by a first model run). Both loops therefore start from the same vctrl, with the frequency error that the band code leaves there, and the same 1 ns step. Settling and overshoot are counted as before, from the first early reference rise. The locked-start step stays in the model bench (step_settle_ns, step_overshoot_pct). tests/test_model.py checks that release_step's first error is the step with its sign for both signs, and that from the lock point it agrees with the locked step.

## 4 Figures

The loop bench at tt before and after (schematic blocks, extracted core). "Before" is the CI run at 7ddb075, with hold and en from sources and the model stepped from its own lock; "after" is `signoff sim signoff/donar.toml loop --corner tt` with hold and en from donar_ctrl, on a machine shared with four to seven other ngspice runs.

| Figure | Before | After |
|---|---|---|
| lock_error_ps | 1.33 | 0.48 |
| lock_drift_ps | | 0.26 |
| initial_error_ps | | 999.5 |
| settle_ns (transistors) | | 330 |
| overshoot_pct (transistors) | | 24.8 |
| model_settle_ns | | 270 |
| model_overshoot_pct | | 14.2 |
| settle_error_pct (row at most 20) | 3.45 | 18.2 |
| overshoot_error_pct (row at most 20) | 5.66 | 42.7, missed |
| power_mw | 5.532 | 5.535 |
| lock_assert_ns | | 600.4 |
| vctrl at the release (V) | | 0.8986 |
| cpu_s | 1038 | 1751 |

At ss_hot and ff_cold (the same command at those corners):

| Figure | ss_hot | ff_cold |
|---|---|---|
| lock_error_ps | 17.97 | 7.01 |
| lock_drift_ps | 1.54 | 0.22 |
| settle_ns, model_settle_ns | 470, 390 | 290, 200 |
| overshoot_pct, model_overshoot_pct | 49.2, 27.1 | 24.8, 7.4 |
| settle_error_pct | 17.0 | 31.0, missed |
| overshoot_error_pct | 44.9, missed | 70.0, missed |
| power_mw | 6.223 | 5.210 |
| lock_assert_ns | 650.4 | 600.4 |
| vctrl at the release, in lock (V) | 0.854, 0.773 | 0.944, 0.971 |
| cpu_s | 1214.8 | 1484.4 |

The lock rows hold at every corner. The model no longer agrees on the overshoot at any corner, nor on the settling at ff_cold, and the cause is in the circuit, not in the model's start.

A run of the same closed-loop deck up to 110 ns after the release, with C1, vmid, up and dn saved, shows it. When the hold switches open, vmid, the bias block's mid-supply reference and the oscillator's V2I reference, jumps from 0.900 V to 1.035 V within 2 ns and comes back over about 60 ns (1.027 V at 9 ns, 0.951 V at 30 ns, 0.905 V at 80 ns). vctrl dips to 0.854 V for half a nanosecond and is 0.904 V at the first reference rise; C1 moves by 2 mV. The oscillator follows vctrl less vmid, so for the first cycles after the release it runs slow while the pump raises vctrl to 1.10 V, and then too fast as vmid returns. The phase error falls by 8, 85 and 126 ps in the first three cycles, against 260, 226 and 163 ps in the model, and the overshoot grows. The model's vmid is an ideal reference, so no start of the model reproduces this: with vctrl at 0.904 V and C1 from 0.84 to 0.90 V its overshoot lies between 0.7 and 14.7%.

The kick comes from donar_cp's vmid buffer: its NMOS pair (MBN1 on vmid) has a tail that hold switches on, and when the tail switches off at the release the pair's common source moves and MBN1's gate capacitance couples the step into vmid, as note cp-hold-vmid-kick found for the turn-on. This reading follows that note and the kick's timing; the pair's nodes were not saved in the run above. vmid carries only 171 fF behind the ladder. A larger capacitor on vmid would slow the bias block's start past its 200 ns row, so the mend belongs in donar_cp or in a buffered vmid for the oscillator, with the model taking whatever kick remains. That is not done yet; model_overshoot and model_settling stand in signoff/pending with these figures. The same kick follows every release after a mode change, so the model's relock times, which the relock rows judge, are shorter than the transistors' would be by the time the loop needs to recover from it; the search run (note loop-search-timestep) gives the relock on transistors.

## 5 Runs

`signoff sim signoff/donar.toml loop --corner tt` on this tree (schematic blocks, extracted core); the diagnosis run is the same closed-loop deck run directly in ngspice to 460 ns with more vectors saved. The other corners are in the README's results, from the CI run named there.

## 6 Mend

The kick was mended in donar_bias, which now drives vmid through a buffer from a divider of its
own (note bias-vmid-buffer), and the model is released as far from its own lock point as the
transistors were from theirs (note loop-release-agreement). The area of vmid's excursion after the
release fell to 0.042, 0.059 and 0.030 V ns at tt, ss_hot and ff_cold, model_settling is met at
every corner and model_overshoot at tt and ss_hot; note loop-release-agreement gives the figures
and what remains at ff_cold.
