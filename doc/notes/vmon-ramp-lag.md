# donar_vmon: trip error from the comparators' lag

## 1 Failure

With 2 uA in each branch (a 1:10 mirror from ibias) the vmon testbench at tt gave trip errors of 12.4 mV (trip_lo_mv) and -14.6 mV (trip_hi_mv) on the 0.5 mV/ns ramp. The figures come from the schematic.

## 2 Cause

Each trip point moved by the same amount on the rising and on the falling ramp (612 mV and 590 mV for vlo, 1211 mV and 1185 mV for vhi), so the error was lag rather than offset. About 24 ns passed between the input crossing and the output edge, because the first stage's high-impedance output node charged slowly at 2 uA.

## 3 Fix

The branches were raised to 4 uA (a 1:5 mirror) and the mirror loads were reduced to 0.5 um by 0.5 um, which lowers the capacitance of the first stage's output. The table gives the result, one run at each corner.

| Corner  | trip_lo_mv | trip_hi_mv | idd_ua |
|---------|-----------:|-----------:|-------:|
| tt      | -5.97      | -8.51      | 12.1   |
| ss_hot  | 6.36       | -9.02      | 12.5   |
| ff_cold | -5.85      | -7.66      | 12.3   |

The remaining error is still lag, and it shrinks on a slower ramp. In operation vctrl moves far more slowly than in the testbench. No static hysteresis was added, so a noisy vctrl held at a threshold can make vlo or vhi toggle, and the logic must not act on a single sample.
