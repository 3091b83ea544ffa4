# donar_outbuf: cross-coupled inverter below the minimum width

## 1 Failure

The first netlist with the cross-coupled inverters at 0.3 um (NMOS) stopped before the outbuf testbench ran at tt. ngspice reported "could not find a valid modelname" for the NMOS of the cross-coupled pair.

## 2 Cause

The kit's nfet_01v8 model bins start at a width of 0.42 um, so a narrower device has no model.

## 3 Fix

The cross-coupled inverters use 0.42 um (NMOS) and 0.84 um (PMOS), the narrowest that the bins allow. They remain weaker than the slicers that they couple (0.5 um and 1 um), which is what the duty correction needs.
