# loop-search-timestep: the transistor loop stopped in its band search

## 1 Failure

A run of the whole transistor loop from reset with every control from donar_ctrl (cold start at N = 10, a change to N = 6 whose code is not stored, back to 10) completed once at tt with ngspice's default tolerances. Four other runs stopped with "Timestep too small" in the search after the change to 6: at tt and ff_cold with xtrtol=7 at 4.33 us, at ss_hot with xtrtol=7 at 3.86 us and at ss_hot with the default tolerances at 4.33 us. At ff_cold the stop came 0.36 ns after a fb rising edge, with hold and pfd_clr high and the pump quiet, and the named node varied (xpll.xcp.icpb2, vdd#branch).

When the loop bench then took hold and en from donar_ctrl, its release run stopped the same way at 50.2755 ns, on the upper corner of a reference rise, during the bias wait (en low, the oscillator off), trouble with node vdd#branch.

## 2 Cause

Both stops are slivers of a step in front of a breakpoint that the summed time reaches a rounding short.

After a breakpoint ngspice takes its step from the last cut one, doubles it each step up to the 20 ps bound and then holds the bound, as long as nothing faster moves. When the distance to the next breakpoint is a sum of those steps, the last accepted point lies a rounding error short of it. In the XSPICE build ngspice merges a breakpoint only within 10 times its least step (2e-21 s at a 20 ps bound), so it takes the gap itself as the next step. At a step near 1e-20 s the capacitor terms are so large that rounding alone fails Newton, the step is cut by 8 until it is under the least step, and the run stops. The node named is only the first equation to fail.

Two kinds of breakpoint fell on such sums in these decks.

- The logic's outputs. An adc_bridge sees an edge at the first time point after its crossing, and d_cosim's outputs then change t_in + t_clk_q later, 10 ps + 350 ps = 360 ps, 18 whole steps of 20 ps. With the pump quiet the steps between are the bound, so every output change that answers an edge lies on the lattice of steps from the point that saw it. The rounding of a sum of 18 steps grows with the time: below 2^-18 s (3.81 us) it stays inside the merge distance, above it the gap is about 5e-21 s. This is why the search run stopped only after 3.8 us, in the search after the change to 6, where the split window changes the band on a fb edge with hold high and the pump quiet.
- The reference's corners. Its rises lie at 0.2 ns + k 10 ns and its ramps are 151 ps long, so every corner lies on a half picosecond. A lower corner reached with a cut step of 0.5 ps is followed by steps of 1, 2, 4, 8 and 16 ps and then 20 ps, which sum to 151 ps: the upper corner is reached 4.2e-20 s short (the 0.5 ps step carries the time's rounding of about 7e-22 s as a relative error of 1.4e-9, and the doublings scale it by 31 ps). Before, en was high from the start and the running oscillator broke the lattice; in the bias wait nothing moves.

A stand-in deck of the same sources, bridges and logic with small capacitors for the circuit, run at the 20 ps bound over 7 us, shows the same slivers: 1952 steps under 1e-18 s from 3.817 us on for the bridges alone with a 360 ps delay, and, with the loop bench's sources, the first sliver at 5.02755e-08 s, the time of the release run's stop. tests/test_bridge_lattice.py keeps both cases.

Neither tolerance set touches this: xtrtol changes the truncation estimate, not the breakpoints, which is why runs with and without it stopped alike.

## 3 Fix

The fix is at the sources of the breakpoints, and no tolerance or option was changed.

- donar_ctrl_cosim takes t_in = 13 ps, so that an output changes 363 ps after the time point that saw the edge: 18 steps of 20 ps and one of 3 ps, on no lattice of the benches' bounds (20, 50 and 250 ps).
- The loop bench's and search run's reference edges take 151.3183 ps, which has no short rational relation to the 20 ps bound, so no doubling sequence from a corner ends on the next one. Source times are written to 10 digits (ngspice.pwl), so that the fraction survives beyond 1 us.

The stand-in deck gives no step under 1e-18 s over 7 us with both changes, against 237 from 3.845 us (search sources) and 11 from 50.28 ns (loop bench sources) with the former 151 ps edges.

## 4 Runs

`make search` runs `signoff sim benches/search.toml search --corner tt,ss_hot,ff_cold -j 3` (schematic blocks, extracted core): the whole transistor loop with donar_ctrl through d_cosim, every control from the logic and no register write, xtrtol=7, the 20 ps bound, from reset to 5.8 us. N = 10 from the start, N = 6 from 2.7025 us, N = 10 again from 5.0025 us. Each segment is timed from its start (the end of reset at 20 ns, or the mode change): settling is the first of 16 reference cycles that stay within 50 ps to the segment's end, lock the rise of the logic's lock flag. The runs shared the machine with four to eleven other ngspice runs.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| run reached 5.8 us | yes | yes | yes |
| cold start at N = 10: code, settle, lock flag | 24, 1810 ns, 2121 ns | 36, 2080 ns, 2261 ns | 16, 1950 ns, 2271 ns |
| N = 6, no stored code: code, settle, lock flag | 5, 1768 ns, 2048 ns | 9, 1878 ns, 2038 ns | 1, 1778 ns, 2078 ns |
| back to N = 10, stored code: code, settle, lock flag | 24, 228 ns, 548 ns | 36, 518 ns, 688 ns | 16, 358 ns, 678 ns |
| greatest error over each segment's last 16 cycles | 1.7, 3.1, 1.9 ps | 15.2, 17.8, 22.1 ps | 10.7, 5.0, 11.4 ps |
| cal_fail, lol at the end | 0, 0 | 0, 0 | 0, 0 |
| cpu_s | 4305 | 4111 | 5344 |

Every segment settled within the specification's times (3 us for a start with a search, 800 ns for a relock), the search at N = 10 kept the code that the model's search picks for the loop bench at tt and ss_hot (24 and 36, the loop bench's start_code) and one code above it at ff_cold (16 against 15, not traced further), and lock stayed high to each segment's end. The runs passed 3.81 us, where the former delays would have put slivers, and the split windows of both searches.
