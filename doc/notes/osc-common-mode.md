# osc-common-mode: ring locked into a common-mode oscillation

## 1 Failure

The first rings used pfet_01v8 loads, with compensating and secondary devices as wide as the diode loads. They oscillated in common mode: outp and outn moved together between about 0.2 V and 1.8 V with under 1 mV of differential swing, and the differential period could not be measured. A build with each compensating gate on the input of the same sign as its drain node did not oscillate at all.

## 2 Cause

Each gate of a compensating load (P3, P4) sits on the primary input of opposite sign to its own drain, so the load and the input NMOS of that branch form an inverter. The secondary PMOS inputs (P5, P6) act the same way. Each half of the ring is then a three-inverter ring on its own, and only the tail keeps the two halves in antiphase. The pfet_01v8 diode loads needed about 1.1 V of VSG at the design current, which pushed the input pair and the tail into triode, and the tail lost control of the common mode.

## 3 Fix

The loads are pfet_01v8_lvt (VSG near 0.6 V, output common mode near 1.2 V), which leaves the tail in saturation. P3 to P6 are each half the width of the diode load P1, so that their common-mode gain stays below one while the differential gain of the cell exceeds two. The ring then runs differentially at every band code.

## 4 Run

Scratch decks of the ring alone with an ideal tail current, tt, 27 C, schematic with junction areas and 5 fF wire loads. The vco bench at tt confirms the fixed cell (schematic).
