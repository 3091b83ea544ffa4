# loop-margin-node: phase margin on the whole vctrl node

## 1 Failure

The model took R, C1 and C2 from donar_lpf alone, measured at 1 MHz, so its C2 was the drawn
0.43 pF capacitor and nothing else. An ac run of vctrl with every block attached (donar_cp idle,
donar_osc extracted, donar_vmon and donar_lpf, all fed by donar_bias) at ff_cold, code 16, icp 3,
vctrl 0.631 V reads the shares below. The run is `fit.node_deck` through a scratch configuration,
on the working tree of b4eec58 with only the deck added.

| Block       | C at 1 MHz | C at 20 MHz | G at 20 MHz |
| ----------- | ---------: | ----------: | ----------: |
| donar_cp    |     316 fF |      365 fF |    -10.4 uS |
| donar_osc   |     114 fF |      114 fF |    -0.08 uS |
| donar_vmon  |       8 fF |        9 fF |     0.03 uS |
| donar_lpf   |   (filter) |      465 fF |     118 uS  |

The node carries 438 fF at 1 MHz beyond the drawn C2. With the model's filter fitted to the whole
node (R 8.77 kOhm, C1 11.1 pF, C2 0.87 pF, g2 -0.45 uS at ff_cold), the least phase margin at
ff_cold is 48.0 deg, against 51.0 deg from the filter alone and the specification's 50.

## 2 Cause

The pump's dummy-node buffer senses vctrl with the gates of MAN1 (60 by 1 um) and MAP1 (120 by
1 um), which were made wide for gm near weak inversion when the buffer's tails began to follow
iref. Their gates hold about 300 fF on vctrl, and the buffer's own loop, which lags above 10 MHz,
turns their gate current into the negative conductance. The filter's 1 MHz run never saw them.

## 3 Fix

### 3.1 Model

The model's R, C1, C2 and a conductance g2 on vctrl are fitted to the admittance of the whole node
(`fit.measure_node`). Three ac runs at the 1.0 GHz code, with vctrl at v_low, vmid and v_high, are
fitted together from 300 kHz to 60 MHz, so the gate capacitances that move with vctrl enter at their
mean. The linear loop and the Verilog-A pump take g2. The model bench measures the node again at
the lock point of the least margin, fitted alone, and the row node_c2 holds the model's C2 within
10% of it. The bench also prints the margin of the linear loop with that node's own filter
(node_phase_margin_deg).

### 3.2 Dummy buffer input

The vctrl side of the buffer's input pairs was narrowed, and the diode side with it, so that the
pair stays matched. Each size was run with the pump bench at tt (`signoff sim`, scratch output
folders), and the node run at ff_cold.

| Attempt | MAN1, MAN2 | MAP1, MAP2 | Pump on vctrl at 1 MHz | Dummy offset at tt | pump_dummy at tt |
| ------- | ---------- | ---------- | ---------------------: | -----------------: | ---------------: |
|         | 60 by 1    | 120 by 1   |                 316 fF |             7.3 mV |          18.2 mV |
| 1       | 15 by 0.25 | 42 by 0.35 |                  59 fF |            19.2 mV |          30.5 mV |
| 2       | 15 by 0.5  | 30 by 0.5  |                  66 fF |            12.6 mV |          24.3 mV |
| 3       | 8 by 1     | 16 by 1    |                  69 fF |            11.3 mV |          22.9 mV |
| 4       | 5 by 1     | 10 by 1    |                  50 fF |            13.9 mV |          24.8 mV |

Attempt 1 kept W/L and cut L, and the short devices' drain-induced offset broke pump_dummy at every
corner (30.1 to 31.9 mV against 30). Attempts 2 and 3 keep the offset near 12 mV, which is the idle
current's up and down mismatch over the buffer's smaller gm. Attempt 3 was kept, with L at 1 um
as before. Attempt 4 gains 0.07 deg at ff_cold for 2.5 mV more offset, and was not kept. With
attempt 3 the pump rows at tt, ss_hot and ff_cold read pump_dummy 22.9, 22.4 and 23.5 mV (30 at
most), aligned charge -0.38, 0.49 and -1.13 fC (within 2), and the hold rows moved by under
0.3 mV. The pump's share of the node is 69 fF at 1 MHz and -2.3 uS at 20 MHz.

### 3.3 Filter

With the buffer narrowed the node's own capacitance is about 200 fF, near the floor of the plan.
The drawn C2 was removed, R raised and C1 lowered to hold R C1. Candidates were taken through the
fitted model with the node run on each, at the corners that set margin (ff_cold, ss_rc_low) and
relock (ss_hot). The table gives the least margin in degrees, the greatest bandwidth in MHz over
those corners and R C1 at ss_hot. These are single node runs at the 1.0 GHz lock point, so the
margins differ from the bench's by a few tenths of a degree.

| Candidate | R (um of res_high_po) | C1 slices, side | Drawn C2 | ff_cold | ss_rc_low | ss_hot | Greatest bandwidth | R C1 at ss_hot |
| --------- | --------------------: | --------------- | -------: | ------: | --------: | -----: | -----------------: | -------------: |
| Filter as built, buffer of 3.2 | 29.6 | 7, 29.7 um | 14.6 um |   49.77 |     44.97 |  57.27 |               6.84 |         170 ns |
| A         |                    36 | 6, 29.7 um      | none     |   56.34 |     51.41 |  64.33 |               8.00 |         178 ns |
| B         |                    38 | 6, 28.5 um      | none     |   56.19 |     51.43 |  64.04 |               8.55 |         173 ns |
| C         |                    40 | 6, 28 um        | none     |   56.85 |     52.33 |  64.35 |               9.05 |         176 ns |
| D         |                    40 | 5, 29.7 um      | none     |   55.58 |     50.93 |  63.37 |               9.15 |         165 ns |
| E         |                    40 | 5, 28.5 um      | none     |   53.92 |     49.13 |  62.09 |               9.28 |         152 ns |
| F         |                    42 | 5, 29.7 um      | none     |   56.81 |     52.49 |  63.80 |               9.62 |         173 ns |

Relock was run in the model bench at ss_hot for A, C, D and E. A and C took 795 ns (the release a
code off, N = 10 to 6), over the 765 ns of the filter as built, because their longer R C1 lengthens
the settling tail that follows the zero. D took 755 ns and E 705 ns. D was kept: it meets 55 deg at
ff_cold and 50 deg at ss_rc_low, and relock at 765 ns or less, with the greatest bandwidth 0.9 MHz
under the 10 MHz row. E relocks faster but misses 55 deg at ff_cold (53.9) and 50 deg at ss_rc_low (49.1). F gains margin but puts
the bandwidth within 0.4 MHz of its row.

The design is R1 of 1 by 40 um (13.5 kOhm at tt) and C1 of five 29.7 um slices (8.9 pF), no drawn
C2.

## 4 Result

The locked corners are from the clean-clone CI run at 7ddb075, and the passive crossings from `make
crossings` on the same tree (note crossings, section 5). The figures are the model's, fitted to the
extracted core and the schematic blocks.

| Figure                          | Limit                 |    tt | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
| ------------------------------- | --------------------- | ----: | -----: | ------: | --------: | ---------: |
| phase_margin_deg                | 55 (50 at crossings)  | 60.00 |  63.36 |   55.27 |     50.80 |      64.27 |
| node_phase_margin_deg           |                       | 59.69 |  63.14 |   54.96 |     50.41 |      63.99 |
| node_c2_error_pct               | -10 to 10             | -7.59 |  -5.46 |   -8.69 |    -12.38 |      -5.66 |
| bandwidth_min_mhz               | 2.5 at least          |  5.55 |   4.82 |    6.01 |      4.60 |       5.24 |
| bandwidth_max_mhz               | 10 at most            |  8.58 |   7.72 |    9.10 |      9.09 |       7.32 |
| relock_ns                       | 765 at most           |   625 |    755 |     615 |       555 |        775 |
| cold_lock_ns                    | 3000 at most          |  2140 |   2260 |    2080 |      2110 |       2230 |
| jitter_ps                       | 12 at most (8 stretch)|  7.34 |   6.09 |    8.43 |      7.23 |       6.97 |

The 765 ns of relock_held is the own row's at the locked corners; ff_rc_high, a crossing, reads
775 ns against the locked 800 ns. The least margin lies at N = 10, icp 3 and the low end of the window at every corner. There the
node reads 225 to 242 fF against the model's window mean, so the node's own margin is 0.3 to 0.4 deg
under the model's. At ff_cold that leaves 54.96 deg, 0.04 deg under the own row's aim, which the
row on the model's figure does not see. The node_c2 row is held at the three locked corners. At
ss_rc_low, a crossing that the row does not cover, the node is 12.4% above the model's C2.

The wider loop also lowers the jitter, because the loop now suppresses more of the oscillator's
noise: 8.43 ps at ff_cold against 10.01 ps before, still over the 8 ps stretch there.
