# donar_outbuf: duty cycle of a single mirror-load amplifier

## 1 Failure

The first buffer was one NMOS pair with a PMOS mirror load, followed by three inverters. The outbuf testbench at tt gave a duty cycle of 47.4% at 1.0 GHz and 47.5% at 1.25 GHz with the small swing. The figures come from the schematic, before the estimated wire loads were added.

## 2 Cause

The mirror load turns off more slowly than it turns on, because its diode node has to recharge through the weak PMOS. The single-ended output therefore spends less time high than low, and the inverter chain adds the unequal rise and fall of its driver into 60 fF.

## 3 Fix

A second amplifier with its inputs swapped produces the complementary signal with the same asymmetry. Weak cross-coupled inverters between the two slicer outputs (xa, xb) pull their crossings together, so the asymmetry cancels to first order. The output driver is taken from one path, and a dummy driver of the same size loads the other so that both paths stay equal. The driver's P/N width ratio of 2.75 (4 um and 11 um) then centres the duty cycle into 60 fF.

## 4 Result

The table gives the outbuf testbench with wire loads, from the schematic, one run at each corner.

| Corner  | duty_pct | duty_small_pct | delay_ps | idd_ua |
|---------|---------:|---------------:|---------:|-------:|
| tt      | 49.55    | 49.21          | 401      | 418    |
| ss_hot  | 51.04    | 50.97          | 474      | 406    |
| ff_cold | 48.44    | 48.01          | 344      | 436    |

The mismatch run was not made. With the pair at 1.5 um by 0.15 um the input offset is near 10 mV (one sigma), which moves the crossing by about 3 ps at 1.0 GHz and 0.5 Vpp, or 0.3% of duty cycle.
