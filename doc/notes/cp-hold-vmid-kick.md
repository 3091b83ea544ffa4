# donar_cp: vmid disturbed when the hold buffer turns on

## Failure

The vmid buffer is an NMOS pair (MBN1 on vmid, MBN2 on the dummy node) whose tail is switched on
by hold. Two sizings missed the 5 mV hold budget in the pump testbench at tt.

| Pair MBN1, MBN2        | Tail in hold | hold_c1_mv | What limited it                          |
|------------------------|--------------|------------|------------------------------------------|
| 20 um by 1 um          | 220 uA       | 45.5       | gm near 1 mS, settling time constant near 20 ns |
| 120 um by 1 um         | 600 uA       | 33.1       | vmid pin pulled from 0.9 to 0.5 V, slow recovery |

The runs were direct ngspice runs of the testbench on the xschem netlist, with the 50 kOhm vmid
source.

## Cause

When the tail switch closes, the pair's common source falls by several hundred millivolts, and
MBN1's gate-source capacitance couples that step into vmid. Behind vmid is only the ladder's
50 kOhm, so the pin recovers with 50 kOhm times the gate capacitance, and the buffer follows the
disturbed vmid while it does. A longer pair for more gain makes this worse.

## Fix

The pair is 60 um by 0.5 um with about 600 uA of tail in hold, which gives near 4 mS and keeps the
gate small enough that vmid recovers within about 30 ns. hold_c1_mv is 0.90 at tt, 2.96 at ss_hot
and 0.11 at ff_cold. The kick is still visible on vmid and is what sets the ss_hot figure.
