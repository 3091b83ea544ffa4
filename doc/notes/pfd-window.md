# donar_pfd: phase-error window too narrow

## Failure

With a sky130_fd_sc_hd__buf_1 as the window delay in front of the D pins of xlate and xearly,
perr was already set for an error of 90 ps at tt (1.8 V, 27 C). It read low at 60 ps and high
from 90 ps upward, for fb late and for fb early alike. The run was a sweep of fixed offsets from
60 to 390 ps in 30 ps steps on a hand-written netlist of the same circuit, with the testbench's
source edges and loads.

## Cause

The window is the delay of the cell in front of D plus the setup time of the sampling
flip-flop. The setup of dfrtp_1 for a rising D is short, so the window came out at about the
buffer's own delay, which is near 80 ps.

## Fix

The buffer was replaced by sky130_fd_sc_hd__dlygate4sd1_1 (xdlyup, xdlydn). The same sweep on the
same netlist then placed the threshold as follows.

| Corner  | perr low at | perr high at |
|---------|-------------|--------------|
| tt      | 120 ps      | 150 ps       |
| ss_hot  | 210 ps      | 240 ps       |
| ff_cold | 90 ps       | 120 ps       |

The threshold follows gate delay over the corners and has no trim. It stays above 50 ps at every
corner and below 500 ps, which are the two offsets that the pfd testbench checks.
