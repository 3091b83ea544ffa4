# fault-dac-step: the DAC fault on a bench of its own

## 1 Failure

The planted fault dac_msb_half (the band DAC's MSB leg at half its weight) was aimed at the
band_overlap row, so the fault check reran the whole vco bench at every corner: the 192-point
band table, the gain points and the enable settling, 304 to 408 CPU s a corner in the CI run at
abf1ca1 (1,212 s in the last run of the three corners). The fault check waits on it, and the CI's
wall time stood over its 45 minutes on a slower run (note ci-cpu, section 5).

## 2 Cause

A short MSB shows first in the step of the band table across code 32, and that step needs four
oscillator points, not the whole table.

## 3 Fix

A command bench, dac (donar/dac.py), runs the drawn core with both buffers and their loads, fed by
donar_bias with vctrl on the bias ladder's vmid, at codes 30, 31, 32 and 33. Each code runs 20 ns
at one shared time step of 12.5 ps, and the frequency is read over six ring cycles after five. The
figure msb_step_lsb is the step from code 31 to 32 over the mean of the steps from 30 to 31 and from
32 to 33, so the MSB leg at its right weight gives about 1 LSB, a short leg a negative step and a
double one a large positive step. The project's row dac_msb_step holds it within 0.5 to 1.5 LSB at
every corner, and dac_msb_half now fails that row. band_overlap still judges the whole table in the
spec check.

## 4 Runs

`signoff sim signoff/donar.toml dac --corner CORNER` at aefc516 (extracted core, the other blocks
from their schematics) gave the figures below. The faulted run was made on a copy with the fault's
patch applied and `make all` run in it.

| Corner | Copy | f at codes 30, 31, 32, 33 (MHz) | msb_step_lsb | cpu_s |
|---|---|---|---:|---:|
| tt | as built | 1092.4, 1106.9, 1121.1, 1135.1 | 0.998 | 10.4 |
| ss_hot | as built | 937.96, 949.93, 962.99, 974.46 | 1.114 | 10.0 |
| ff_cold | as built | 1293.3, 1311.0, 1325.6, 1342.8 | 0.836 | 12.3 |
| ss_hot | dac_msb_half | 937.96, 949.93, 738.22, 754.53 | -14.97 | 9.8 |

The faulted MSB step of -15 LSB is the 16 units that code 32 holds against the 31 of code 31.
The bench takes about 11 CPU s a corner, under a thirtieth of the vco bench. The spread of the
figure over the corners (0.84 to 1.11) was not traced to its cause; a band law of constant exponent
gives 1.00. The row is not run on mismatch samples.
