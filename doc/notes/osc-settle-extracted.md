# osc-settle-extracted: oscillator settling after en on the drawn core

## Failure

The row osc_settle (frequency within 0.5 % of its settled value at most 200 ns after en) read
239.1 ns at tt on the drawn core (`signoff sim signoff/donar.toml vco --corner tt`, extracted
netlist with merged fingers), against 102.2 ns on the schematic without its wire loads. The
frequency was within 0.03 % by 180 ns and then fell by 0.52 % between 230 and 250 ns, when the
start-up bypass of the DAC gate line (MDB_P, MDB_N, driven by early and late) opens, and stayed
about 0.3 % low, recovering with the 2.6 MOhm gate filter's time constant of several microseconds.

## Cause

At the release the DAC gate line vdac was left 0.86 mV under ibias. The extraction put 6.4 fF
between early and ibias, 2.0 fF between early and vdac and 1.7 fF between late and each of them:
in the V2I part's channel the early and late tracks ran right beside the ibias and vdac tracks.
early's 1.8 V fall kicked ibias down by about 3 mV while the bypass was still closing, and vdac kept
part of it once the bypass opened.

Three runs of the enable deck of the vco bench at tt, each with the frequency held to 0.5 % of the
run's own end value, told the couplings apart:

| Netlist | Last excursion over 0.5 % (ns) | vdac minus ibias at 300 ns (mV) |
|---|---|---|
| As extracted | 154.7 | -0.86 |
| ibias to vdac and dacm to vdac coupling moved to ground | 143.3 | -0.86 |
| early and late coupling to ibias and vdac moved to ground | 137.5 | +0.11 |

## Fix

The channel tracks of the V2I part were reordered so that early, late and dly lie three quiet bias
tracks (vbc, casn, ic) above ibias. early to ibias fell from 6.4 fF to 2.5 fF and late to vdac from
1.7 fF to 1.5 fF, and vdac was left 0.45 mV under ibias at 300 ns in the same enable deck. The
rerun of the vco bench is recorded below.

After the fix the vco bench (`signoff sim signoff/donar.toml vco --corner tt` and `--corner
ss_hot`, extracted netlist with merged fingers) gave osc_settle 117.1 ns at tt and 163.7 ns at
ss_hot, both within 200 ns.
