# phase-margin-extracted: phase margin at ff_cold on the drawn core

## Failure

With the drawn core in every bench, the whole CI run at 965bc6c gave a least phase margin of
49.66 deg at ff_cold (model fitted to the extracted core, N = 10, vctrl 0.631 V, icp trim 3),
against 50 deg. The schematic core had given 50.5 deg there. The extracted ring is slower, so the
1.0 GHz code moved from 17 to 24 at tt and the fitted Kvco and pump current at the slow end of the
window moved with it. That point has the least bandwidth of the corner (4.6 MHz), where the
crossover sits close to the zero of R C1 and the margin falls.

## Fix, attempt 1

The ripple capacitor C2 of donar_lpf was made smaller than its 0.6 pF (17.2 um square), which
moves the ripple pole up and leaves the zero and the bandwidth nearly where they were. From the
linear loop at the nominal filter values, 0.5 pF adds about 0.9 deg at the slow end and 1.2 deg at
the fast end. The reference spur, the only row that C2 filters, stood at -67.8 dBc at
worst against -35 dBc.

Two sizes were run with `signoff sim signoff/donar.toml model --corner ff_cold` on the extracted
core, and the smaller was kept:

| C2 | Least phase margin (deg) | Bandwidth (MHz) | Relock (ns) | Jitter (ps) |
|---|---|---|---|---|
| 0.6 pF, 17.2 um (CI run) | 49.66 | 4.62 to 6.72 | 745 | 10.39 |
| 0.5 pF, 15.8 um | 50.42 | 4.60 to 6.68 | 745 | 10.26 |
| 0.43 pF, 14.6 um | 51.03 | 4.59 to 6.64 | 745 | 10.01 |

C2 is now 0.43 pF, C1 / 29. The figures at every corner are those of the next whole CI run.

The whole CI run at f18bf58 gave a least phase margin of 55.9, 59.1 and 51.0 deg at tt, ss_hot and
ff_cold, bandwidth 3.65 to 6.64 MHz, relock 635, 765 and 745 ns and jitter 8.76, 7.35 and 10.01 ps.
The reference spur was -66.4 dBc at worst. The margin at ff_cold stays thin.
