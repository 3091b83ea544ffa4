# div-restart-state: no fixed reset state for the three-flip-flop cell

## 1 Failure

The first donar_div plan used the usual 2/3 cell with three edge-triggered flip-flops in each cell (the toggle q1, the swallow q2 and the modulus latch m) and took fb from m of cell 0. A cycle-level model of the three-cell chain with range extension was stepped from every one of the 512 possible states, with fb required low in the reset state. No single state gave a first fb rising edge on the Nth clk edge together with a steady period of N for every ratio from 6 to 10. The valid states differ in q2, which must equal the cell's own p bit, while m of cell 0 must be 0 to keep fb low.

The check came from the cycle model only. No circuit was simulated in this form.

## 2 Cause

In that cell q2 always equals m AND p after the first edge, so a reset state with q2 = p is reachable only through a reset that depends on p. Such a reset needs a set and a clear path on q2 gated by p in every cell. Because q2 of cell 0 and the output share m, fb would also be high while rst is asserted.

## 3 Fix

The swallow flip-flop is merged into the modulus flip-flop (q2 = m AND p), and cell 0 gets a separate output flip-flop that computes the same next state as m but resets low. Every flip-flop now resets its stage-3 output node high through one series PMOS in the precharge path and one NMOS on the precharge node, both gated by rst, so the reset needs no inverted rst and no p-dependent path. The reset state is q1 = 0 and m = 1 in every cell, with fb = 0. The model gives first fb edges on edges 6, 7, 8, 9 and 10 and steady periods of N. The schematic then passed the div testbench at tt and ss_hot (ratio_errors = 0, restart_errors = 0).
