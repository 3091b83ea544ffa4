# Oscillator phase lost its start value

The oscillator model started every transient at phase 0 whatever `phase0` was set to. This was seen in a scratch ngspice run of the oscillator alone, whose first rising edge stayed at 0 ns for `phase0` of 0, 0.25 and 0.5.

There were two causes. OpenVAF returns false for `analysis("static")` during the operating point that ngspice solves before a transient, so the tie of the phase node to `phase0` was never applied there. Once the test also accepted `$abstime <= 0`, the phase was right at t = 0 but fell to 0 on the first step, because the `ddt` term sat only in the transient branch and the integrator's charge was initialised from an evaluation that had none.

The `ddt` term now stands outside the branch, and the tie applies when `analysis("static")` is true or `$abstime <= 0`. The pump uses the same test for its tie of vctrl and c1 to vmid. The oscillator alone then gave its first rising edge at 0.50 ns with `phase0` = 0.5 at 1 GHz. These figures come from the behavioural model.
