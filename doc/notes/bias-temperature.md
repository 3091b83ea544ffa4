# donar_bias: output current moves with temperature at one process

## Failure

The output current stays within 5% of 20 uA at tt, ss_hot and ff_cold, but it falls to 13.4 uA at
slow and cold (ss, 1.71 V, -40 C, res high) and rises to 32.2 uA at fast and hot with low supply
(ff, 1.71 V, 125 C, res low). Both figures come from the bias testbench run directly in ngspice on
copies of the signoff deck, on the schematic netlist. Start-up works in both cases (settling in 70 ns and
34.5 ns).

## Cause

The beta multiplier sets a constant transconductance, so its current goes as 1/(mu R^2). Mobility
falls with temperature faster than the res_high_po resistance rises (tc1 of +514 ppm/K), so the
current climbs by about 2700 ppm/K at a fixed process. At the named corners the process and
resistor shifts cancel most of the temperature shift, because the slow corner pairs with high
resistance and heat, and the fast corner with low resistance and cold.

## Status

Not fixed. A CTAT component (a VGS/R current summed into the output mirror) would flatten the
temperature curve, at the cost of a second self-biased loop and its own start-up. The consumers
that depend on the absolute current (the pump's icp and the oscillator's tail) see the full range
of 13.4 to 32.2 uA across the corner crossings.
