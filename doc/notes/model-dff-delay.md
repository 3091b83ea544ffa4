# XSPICE flip-flops took every other clock edge

The first divider check (N = 10, oscillator model at 1 GHz, a scratch testbench run directly in ngspice) gave a first fb edge after 20 clock edges and a 20 ns period. A lone D flip-flop wired as a toggle showed the same, with a clean digital clock from `d_osc` as well as from an `adc_bridge`.

The cause is the `d_dff` model's own `rise_delay` and `fall_delay`, which default to 1 ns and are added to `clk_delay`. At 1 GHz the output therefore changed after the next clock edge had already sampled the old data.

Every flip-flop model in `donar_pfd.sp` and `donar_div.sp` now sets `rise_delay=1p fall_delay=1p`. The same check then gave the first fb edge on the Nth clock edge after release and an N-cycle period for N = 6 to 10. These figures come from the behavioural model.
