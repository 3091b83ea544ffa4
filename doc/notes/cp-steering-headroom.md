# donar_cp: up current lost at the top of the vctrl window

## Failure

The first donar_cp netlist used regular pfet_01v8 steering switches (W = 2 um, L = 0.15 um) and
nfet_01v8 switches of 1 um, with PMOS sources of 10 um per 10 uA at L = 2 um. The pump testbench
at tt gave icp_error_pct = 6.1, with the up current at 93.9 uA for vctrl = 1.3 V. In hold, pu sat
at 1.395 V with the dummy node at 0.9 V. The run was a direct ngspice run of the testbench on the
xschem netlist, with junction areas and estimated wire loads.

## Cause

A steering switch that is on works as a cascode, so its source settles one VSG away from its
gate. The regular PMOS has a threshold near 1 V at 100 uA, so pu stood about 0.5 V above vctrl and
left the current source under 0.4 V of VSD at vctrl = 1.3 V.

## Fix

The steering switches are pfet_01v8_lvt (W = 8 um, L = 0.35 um) and nfet_01v8_lvt (W = 3 um,
L = 0.15 um), and the PMOS source unit was widened to 20 um at L = 2 um. pu now sits 0.15 V above
vctrl at 0.9 V. The PMOS reference diode MPB was then made 1.5% narrower to match up to dn at
vmid. The pump testbench gives icp_error_pct = 1.30 at tt, 0.97 at ss_hot and 2.03 at ff_cold.
