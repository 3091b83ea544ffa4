# donar_pfd: upb lags up by 12 ps

## Failure

With both pass-gate devices at 0.5 um, upb crossed vdd/2 12.6 ps after up on a rising up and
4.8 ps before it on a falling up, against a target of 20 ps at most. This was seen at tt in a
scratch run of one complementary driver, fed by two kit inverters and loaded with an inv_4 and
5 fF on each output.

## Cause

The complement path is a pass gate followed by one inverter, and the true path is two inverters.
A rising edge goes through the pass gate mainly on its PMOS, which at 0.5 um was slower than the
first inverter's 0.5 um NMOS pull-down.

## Fix

The pass-gate PMOS was set to 0.84 um and its NMOS to 0.42 um. The same driver run then gave the
crossing differences below (positive when upb is later).

| Corner  | up rising | up falling |
|---------|-----------|------------|
| tt      | +1.3 ps   | -2.0 ps    |
| ss_hot  | +5.5 ps   | -0.5 ps    |
| ff_cold | -3.8 ps   | -4.1 ps    |

The pfd testbench on the schematic prints the worst of the four output crossings at tt as
complement_skew_ps.
