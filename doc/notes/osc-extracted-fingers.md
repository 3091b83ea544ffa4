# osc-extracted-fingers: benches slowed by the drawn core's split fingers

## Failure

With the drawn core in `signoff/donar.toml`, the vco bench's band sweep at tt took 13 minutes where
the schematic's whole bench took 4.4 (263 CPU s in the CI run of the schematic). Magic's extraction
of the core holds 454 transistors against the schematic's 99: every finger of a multi-finger
device, every unit of the DAC array and every dummy is a device of its own. At that rate the spur,
duty, loop and model benches would have taken the CI run well past its time.

## Cause

ngspice evaluates each BSIM instance once a time step, so the cost follows the instance count. The
fingers of one device share all four nets and their length, and carry nothing that a single device
with nf fingers and the summed width and junction areas does not.

## Fix

`donar/extracted.py` (`make extracted`) takes the netlist that `signoff extract` writes from the
sign-off's own match and merges parallel fingers (same model, length, gate, body and source-drain
pair, either way round) into one device with the summed w, ad, as, pd and ps and nf the count, which
is the schematic's form. Shorted dummies are left out, as the sign-off's match leaves them out.
Resistor segments and all 533 wiring capacitors are kept. `signoff/donar.toml` names the result
as donar_osc's `extracted` netlist, so that the sign-off checks that it matches the schematic and
holds Magic's capacitance. The drawn core's own configuration, `signoff/donar_osc.toml`, simulates
Magic's netlist as extracted.

The merged netlist has 99 transistors, 10 resistor segments and 533 capacitors. The tests in
tests/test_extracted.py cover the merge (widths, areas and nf summed, a finger of another length
kept apart), the dropped dummy and a garbled or missing input.
