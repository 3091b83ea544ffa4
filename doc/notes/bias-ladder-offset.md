# donar_bias: ladder taps low by 8 mV

## Failure

With a 1 um by 0.15 um PMOS header enabling the ladder, vmid settled at 891.7 mV, vreflo at
596.1 mV and vrefhi at 1187.2 mV at tt (1.8 V, 27 C). Every tap sat about 1% low. The run was an
operating point of the scratch flat netlist of the schematic's devices, with five W = 2, L = 1
NMOS diodes as loads.

## Cause

The header's on-resistance was about 3 kOhm larger than that of the 1 um NMOS footer, so the
ladder's midpoint moved toward vss. The ladder carries only 5 uA, and each segment is about
57 kOhm, so a few kOhm of imbalance shows directly on the taps.

## Fix

ML1 was widened to 4 um, which brings its on-resistance close to that of ML2. The taps now read
900.1, 601.7 and 1198.4 mV at tt in the bias testbench on the xschem netlist. The residual error
at tt, ss_hot and ff_cold is under 3 mV against vdd/2, vdd/3 and 2vdd/3, and comes from the
two switches' resistance added at the ends of the ladder.
