# pump-hold-real-vmid: hold judged on the bias ladder's vmid

## 1 Failure

When hold rises, donar_cp ties vctrl and C1 to vmid, and the logic releases the loop 70 ns later on a
relock. The pump bench fed vmid from an ideal vdd/2 source through 50 kOhm, with no oscillator pin on
it, started vctrl and C1 at 0.5, 1.3 and 0 V, and judged them against that source 60 ns after hold
rose (100 ns for the 0 V start). It read hold_c1 2.15 mV at tt.
Fed by donar_bias and judged 70 ns after hold rises against the settled vmid, C1 stands -5.36 mV
from vmid at tt and -19.26 mV at ss_hot, against the 5 mV of the hold_vctrl and hold_c1 rows (design
review finding R30).

## 2 Cause

The hold buffer's input pair senses vmid on the gate of MBN1. When hold rises, its tail switch
closes and the pair's common source (tbn) falls from 0.79 V to 0.06 V within 1 ns, and MBN1's gate
couples the step into vmid. The ladder holds vmid through about 95 kOhm, so vmid falls to 0.67 V and
recovers over tens of nanoseconds. The buffer drives C1 after vmid as it recovers. From the 1.2 V
start, tbn falls more slowly (1.03 V to 0.13 V over 10 ns) as the buffer pulls C1 down, so vmid's
low point comes later and more of the droop is left at the release.

The nodes below come from the bench's hold deck at tt, run for 1.25 us of hold with xh0.xcp.tbn,
xh0.xcp.nld, xh1.xcp.tbn and xh1.xcp.nld saved. Times are counted from the rise of hold, and the
values are in volts.

| Time after hold rises | vmid, 0.6 V start | tbn, 0.6 V start | C1, 0.6 V start | vmid, 1.2 V start | tbn, 1.2 V start | C1, 1.2 V start |
|---|---:|---:|---:|---:|---:|---:|
| -1 ns | 0.900 | 0.788 | 0.600 | 0.900 | 1.033 | 1.200 |
| 1 ns | 0.674 | 0.056 | 0.601 | 0.765 | 0.291 | 1.169 |
| 10 ns | 0.744 | 0.094 | 0.678 | 0.741 | 0.126 | 0.786 |
| 30 ns | 0.857 | 0.187 | 0.840 | 0.839 | 0.173 | 0.819 |
| 70 ns | 0.8984 | 0.229 | 0.8965 | 0.8972 | 0.228 | 0.8947 |
| 1 us | 0.9000 | 0.231 | 0.8990 | 0.9000 | 0.231 | 0.8990 |

At the release, vmid is still 1.67 and 2.87 mV under its settled 0.9001 V. C1 stands 1.9 and 2.5 mV
further below, which is the buffer's lag and its static offset of -1.08 mV (the distance that is left
after 1 us).

## 3 Bench

The hold cases now have a deck of their own (`pump.hold_deck`). The current and aligned decks are
unchanged. The dummy-node deck keeps its cases as they were, and loses its title's "and hold", the
three old hold cases and the vmid vector.

Every start is one instance with its own supply and donar_bias. Its en is high from the start, ibcp
feeds the pump's ibias, and vmid comes from the ladder. The instance carries the loads listed below.

| Node | Load | Value |
|---|---|---|
| vmid | the oscillator core's vmid pin (the pump's own pin is donar_cp itself) | 103 fF (`loads.OSC_VMID`) |
| vctrl | the oscillator core's vctrl pin | 114 fF (`loads.OSC_VCTRL`) |
| vctrl | the window monitor's vctrl pin | 8 fF (`loads.MONITOR_VCTRL`) |
| iref | current source | 100 uA |
| ibosc, ibbuf1, ibbuf2, ibvmon | diodes, as on the bias bench, and the monitor's ibias diode | |

vctrl and C1 start at the start voltage (`.ic`) and hold rises at 250 ns, after the bias block's
200 ns of settling. Each start is judged as below, against the mean of its own vmid over the 100 ns
before hold rises.

| Start | Case | Judged after hold rises |
|---|---|---|
| 0.6 V | low edge of the vctrl window, relock | 70 ns |
| 1.2 V | high edge of the vctrl window, relock | 70 ns |
| 0 V | cold start | 100 ns |

The logic releases hold 70 ns after it rises on a relock. On a cold start hold stays asserted through
the bias wait and the settle, 260 ns at least, so 100 ns is within what that start is given. vmid is
only a gate in donar_cp, so the value before hold rises is the one vmid settles to in hold. In the run
of section 2 vmid stands 0.01 mV from it after 1 us of hold. hold_vctrl_mv and hold_c1_mv are the
worst of the starts by magnitude, and hold_vmid_droop_mv (no row) is the largest distance of vmid from
its settled value while hold is asserted.

## 4 Figures

The table gives the rows before and after the bench change, from `signoff sim signoff/donar.toml
pump --corner CORNER` on d76cad3 (before) and on a78eaa6 (after). The figures come from the
schematics of donar_cp, donar_lpf and donar_bias.

| Figure (mV) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Limit |
|---|---:|---:|---:|---:|---:|---:|---|
| hold_vctrl_mv | 2.07 | **5.16** | 1.21 | **18.24** | 0.47 | 1.19 | 5 at most |
| hold_c1_mv | 2.15 | **5.36** | 1.23 | **19.26** | 0.49 | 1.21 | 5 at most |
| hold_vmid_droop_mv | | 237.4 | | 231.5 | | 244.6 | |

After the change, each start reads as follows (signed distances from the settled vmid, same runs).

| Corner | Settled vmid | Start | vctrl | C1 | vmid droop |
|---|---:|---|---:|---:|---:|
| tt | 0.9001 V | 0.6 V | -3.46 mV | -3.58 mV | -226.9 mV |
| tt | | 1.2 V | -5.16 mV | -5.36 mV | -162.6 mV |
| tt | | 0 V | -1.06 mV | -1.06 mV | -237.4 mV |
| ss_hot | 0.8557 V | 0.6 V | -12.21 mV | -12.93 mV | -224.6 mV |
| ss_hot | | 1.2 V | -18.24 mV | -19.26 mV | -165.1 mV |
| ss_hot | | 0 V | -1.88 mV | -1.94 mV | -231.5 mV |
| ff_cold | 0.9446 V | 0.6 V | -0.81 mV | -0.82 mV | -228.7 mV |
| ff_cold | | 1.2 V | -1.19 mV | -1.21 mV | -164.2 mV |
| ff_cold | | 0 V | -0.36 mV | -0.36 mV | -244.6 mV |

hold_vctrl and hold_c1 are missed at tt and ss_hot and stand in the pending list. The design review
gives C1 -9.2, -28.7 and -2.3 mV at the three corners. The same deck at tt with 171 fF on vmid beside
the pump's own pin, which counts the pump's 68 fF twice, reads -9.29 mV from the 0.6 V start and
-12.12 mV from the 1.2 V start. The bench carries the oscillator's 103 fF only, because the pump
itself is present.

The step was checked with the tt hold deck at a 50 ps greatest step against the bench's 0.5 ns.
hold_c1 moved from 5.361 to 5.364 mV and the droop from 237.4 to 237.7 mV.

## 5 Run time

The bench's CPU seconds at tt (its cpu_s figure) were 76.8 before and 65.0 after, from runs of the
two trees one after the other on a machine shared with other runs (load average near 5.7 on 8
cores). A first pair of runs read 74.0 and 66.0. The hold deck alone takes about 2.4 CPU s. The
dummy-node deck, which steps at 50 ps, no longer carries the hold cases, so the bench is faster.

## 6 Fix

The fix is a separate change in donar_bias that drives vmid at a low impedance where the pump and the
oscillator take it (DONAR architecture, section 8.7). The bench is not changed for it. The hold rows are judged
again at the three corners once that change is made.
