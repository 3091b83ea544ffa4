# donar_pfd: testbench stopped on a timestep too small

## Failure

With a maximum step of 20 ps, the pfd transient stopped with "Timestep too small" at 126.6 ns in
one run and at 161.9 ns in another, each time on a breakpoint of the fb or ref source. Every
later measure then failed. Both runs were at tt on the hand-written netlist of the detector.

## Cause

The cause was not isolated. The stops fall on source breakpoints where a fb and a ref edge lie
close together, and they did not occur with a 10 ps maximum step.

## Fix

The testbench runs with a maximum step of 10 ps, and the clr and fb sources are PWL sources in
{vdd} directly, with no controlled source between them and the 50 ohm resistors. A run takes
about two minutes of one core. If a stop shows again, every measure fails and the testbench
prints an error line in place of its figures.
