# donar_cp: hold switches too resistive at ss_hot

## Failure

With regular-threshold transmission gates (nfet_01v8 16 um, pfet_01v8 32 um, both L = 0.15 um)
between the dummy node and c1, the pump testbench at ss_hot (ss, 1.71 V, 125 C) gave
hold_c1_mv = 7.2 against the 5 mV budget. Near the end of the hold, c1 trailed the buffer output
by 6 mV while moving at about 1 mV/ns, which puts the switch near 340 ohm and Ron x C1 near 5.4 ns.
The run was signoff sim of the pump bench on the xschem netlist.

## Cause

At vmid = 0.855 V and vdd = 1.71 V the PMOS half sees a VSG of 0.855 V against a threshold near
1 V and is off. The NMOS half alone, with body effect at the slow corner, is not enough.

## Fix

Both hold gates use low-threshold devices: MHC1 is nfet_01v8_lvt 32 um by 0.15 um and MHC2 is
pfet_01v8_lvt 64 um by 0.35 um, with a quarter of that on vctrl (MHV1, MHV2). The same run then
gave hold_c1_mv = 2.0 at ss_hot.
