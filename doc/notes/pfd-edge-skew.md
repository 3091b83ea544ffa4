# donar_pfd: up and dn widths differ with unequal input edges

## Failure

In the first testbench, with 150 ps edges on ref and 80 ps edges on fb, the aligned up and dn
pulses differed in width by 16 ps at tt. The widths were set by the reset, which ends both
pulses together, so the difference came from the rising edges.

## Cause

The clock inputs of the two dfrtp_1 flip-flops switch away from vdd/2, so an input with a slower
edge is seen later even when both cross vdd/2 together. The detector itself is symmetric, and
the extra inverter on ref (xrefb) is balanced by the dummy inverter on fb (xfbload).

## Fix

The testbench gives ref and fb the same 150 ps edge, so up_dn_skew_ps shows the detector's own
mismatch, which is under 0.1 ps at tt. An edge-rate difference at the inputs appears in the
locked loop as a static phase offset of the same order and is not corrected by the detector.
