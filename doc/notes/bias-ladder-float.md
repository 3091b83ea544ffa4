# donar_bias: ladder taps float while disabled

## Failure

With en low, both ladder switches (the PMOS header ML1 and the NMOS footer ML2, gated by en) were
off, so vmid, vreflo and vrefhi were left floating. The operating point of the slow and cold run
(ss, 1.71 V, -40 C, ngspice on a copy of the signoff deck) showed all three taps at 855 mV, set
only by leakage.

## Cause

Opening both ends of the ladder leaves its taps with no DC path. The pump's vmid buffer and the
oscillator's V2I see an undefined gate voltage while the bias is off.

## Fix

The gate of ML2 is tied to vdd, so the footer stays on. With en low the header is off and every
tap is pulled to vss through the ladder, with no current drawn. ML2 also keeps the series
resistance at the bottom equal to that of ML1 at the top. The off current at tt rose from 0.03 nA
to 0.48 nA (bias testbench, tt), because ML1's leakage now has a path to vss.
