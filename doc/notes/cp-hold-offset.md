# donar_cp: hold buffer offset at the corner crossings

## Failure

The hold buffer is a single-stage amplifier with a gain of 30 to 40, and its PMOS mirror diode
(MLP1) sits at vdd minus its VSG while the output sits at vmid. The pump testbench was run at the
crossings of the corners (ss at 1.71 V and -40 C, ff at 1.71 V and 125 C) for three mirror sizes.
Each entry is hold_c1_mv.

| MLP1, MLP2         | ss_hot | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|--------------------|--------|-------------------|-------------------|
| 20 um by 0.5 um    | 1.89   | 6.38              | 5.16              |
| 60 um by 1 um      | 3.84   | 3.97              | 5.54              |
| 50 um by 1 um      | 2.96   | 4.60              | 4.53              |

The runs were direct ngspice runs of the testbench on the xschem netlist, with the kit's corner
files for each crossing (ss with high resistor and capacitor, ff with low).

## Cause

The static error is the mismatch between the mirror diode's voltage and vmid divided by the
gain. The diode's VSG moves one way at slow and cold and the other at fast and hot, so no single
size removes it, and a longer mirror only trades it against slower settling.

## Fix

The mirror is 50 um by 1 um, which centres the error over the crossings. Every crossing then
stays under 5 mV, but with under 0.5 mV of margin at ss and -40 C. A cascoded or two-stage hold
buffer would remove the dependence on VSG and has not been tried.
