# bias-vmid-buffer: vmid driven by a buffer in donar_bias

donar_bias now takes vmid from the middle of a divider of its own through a two-stage buffer, so
the oscillator's V2I and the pump's hold buffer see vmid at about 20 Ohm at 1 MHz instead of the
ladder's 85.5 kOhm. The buffer first took the reference ladder's mid tap, and section 7 gives the
divider that replaced it. The ladder, vreflo and vrefhi are unchanged. Every figure below is from the
schematic of donar_bias, with donar_cp and donar_lpf from their schematics where a bench holds them.

## 1 Failure

When hold falls, the tail of donar_cp's vmid buffer switches off and vmid jumps, and when hold
rises from a vctrl at the edge of the window vmid droops (design review, findings R29 and R30).
The vmid hold testbench (benches/vmid_hold.sp, bench vmid_hold of benches/vmid.toml) shows it. Three
copies of donar_bias, each feeding donar_cp and donar_lpf with 103 fF for the oscillator's vmid pin
and 114 fF on vctrl, start with vctrl and C1 at 0.6 V, 1.2 V and vdd/2. Hold rises at 300 ns and falls
at 370 ns, 70 ns later as the logic releases it. The settled vmid is the mean of the last 50 ns of the
700 ns run. The former block gave the figures below.

| Figure (worst of the three starts) | tt | ss_hot | ff_cold |
|---|---:|---:|---:|
| vmid droop after hold rises (mV) | 219.9 | 217.8 | 220.3 |
| C1 from the settled vmid at the release (mV) | -5.97 | -20.48 | -1.52 |
| vctrl from the settled vmid at the release (mV) | -5.75 | -19.42 | -1.49 |
| Area of the vmid excursion over 100 ns after the release (V ns) | 3.49 | 4.70 | 2.67 |
| Peak of the excursion (mV) | 143.2 | 158.1 | 133.3 |

The area and the peak agree with the design review's 3.6, 4.6 and 2.6 V ns and 135, 155 and
120 mV. The C1 figures are 65 to 72% of the review's -9.2, -28.7 and -2.3 mV, whose run was not
repeated here. In this bench the C1 error at the release is vmid still low from the droop (-2.5,
-10.1 and -0.7 mV at the vdd/2 start) plus C1 trailing vmid (-2.2, -5.8 and -0.6 mV).

## 2 Cause

The deck saves vmid, xcp.tbn (the common source of donar_cp's pair MBN1 and MBN2) and xcp.nld (its
load). At tt, tbn steps from 0.228 V in hold to 0.578 V 50 ns after the release and nld from
0.852 to 1.189 V (ss_hot 0.193 to 0.625 V and 0.800 to 1.191 V, ff_cold 0.265 to 0.562 V and 0.943
to 1.244 V). MBN1's gate couples the step into vmid, which rises by 143 mV within 3 ns and takes
about 80 ns to return through the ladder's 85.5 kOhm and the 171 fF of pins.

The area is the kick's charge times vmid's source impedance. A scratch run of the same deck with vmid
copied from the tap by an ideal source through a resistor gives 0.0045, 0.013 and 0.042 V ns for 100,
300 and 1000 Ohm at tt, so the kick carries 45 fC in magnitude (39 fC net, 22 fC in the first
nanosecond). On 85.5 kOhm this makes 3.5 V ns. The kick lasts 1 to 10 ns, so vmid needs an impedance
of a few hundred Ohm up to a few hundred MHz.

When hold rises, the pair's tail switches on and tbn falls, and the hold switches join C1 (8.8 pF) at
0.6 or 1.2 V to the pair's output. vmid is pulled down by 0.22 V and recovers with the ladder's time
constant of 15 ns.

## 3 Fix

### 3.1 Circuit

The buffer's input is the internal node tap, at first the ladder's mid point and now the middle of
its own divider (section 7). It carries 0.17 pF (CT1) so that the tap keeps the RC
it had with the pins on it, which sets its noise bandwidth and its start-up. A two-stage amplifier
in unity gain drives the vmid pin.

- The first stage is a PMOS pair (MV1 on tap, MV2 on vmid) with its body on its own tail, loaded by an
  NMOS mirror (MV3, MV4). Its tail MVT mirrors an lvt diode MVP, fed 4.4 uA by MVN from the block's
  vbn, and keeps saturation with 0.39 V between vdd and the pair's common source at tt.
- The second stage is an NMOS common-source device MVO against a PMOS source MVS (four copies of MP2
  on vbp), with a 0.3 pF Miller capacitor CC1 from its gate to vmid.
- MVO is a wide, short lvt device near weak inversion, for the most transconductance from its
  83 uA, because the kick's area is set by the output stage's conductance during the first
  nanoseconds.
- The mirror is sized so that its VGS equals MVO's at their currents. The first stage is then
  balanced with its output at MVO's gate, and the systematic offset stays within 2.4 mV at every
  corner without a high first-stage gain.
- With en low, MVU pulls the tail bias to vdd, MVG the output gate to vss and MVD vmid to vss, and MD1
  already holds vbp at vdd. The block draws 0.66 nA at tt with en low, and vmid is 7 nV (operating
  point at tt).

The devices are listed below, with the currents of an operating point at tt.

| Device | Type | W/L (um), fingers | Current at tt | Role |
|---|---|---|---:|---|
| MVN | nfet_01v8 | 2/2, 1 | 4.4 uA | tail bias from vbn |
| MVP | pfet_01v8_lvt | 10/1, 1 | 4.4 uA | tail bias diode |
| MVT | pfet_01v8_lvt | 40/1, 4 | 16.8 uA | first-stage tail |
| MV1, MV2 | pfet_01v8_lvt | 40/1, 4 | 8.4 uA each | input pair, gm 0.119 mS |
| MV3, MV4 | nfet_01v8_lvt | 12/1, 2 | 8.4 uA each | mirror, VGS 0.523 V |
| MVO | nfet_01v8_lvt | 64/0.15, 8 | 82.8 uA | output, gm 1.78 mS, VGS 0.538 V |
| MVS | pfet_01v8 | 64/1, 4 | 82.8 uA | output source |
| CC1 | cap_mim_m3_1 | 12 by 12 | | 0.30 pF Miller |
| CT1 | cap_mim_m3_1 | 9 by 9 | | 0.17 pF on the tap |
| MVU, MVG, MVD | pfet, nfet_01v8 | 0.42/0.15 | | off switches |

### 3.2 Loop

A scratch ac run with the loop broken at MV2's gate (1 MH in series, the test source through 1 kF)
gives the loop gain below.

| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Phase margin, 171 fF / 300 fF / 1 pF on vmid (deg) |
|---|---:|---:|---|
| tt | 53.6 | 43.6 | 72.9 / 71.6 / 65.1 |
| ss_hot | 56.2 | 37.6 | 72.2 / 70.8 / 63.9 |
| ff_cold | 49.8 | 53.4 | 72.9 / 71.7 / 65.5 |

The release kick leaves one positive lobe of about 1.5 ns and one undershoot of 2 to 3 mV that has
settled by 20 ns after the release, with no ringing (vmid of the vmid_hold runs).

## 4 Attempts

Every attempt was a direct ngspice run of the vmid_hold deck, the bias deck or an operating point
on a scratch netlist of donar_bias with the buffer written in by hand, at tt unless a corner is
named. The scratch devices carried no junction areas, so their figures sit a few percent from the
schematic's.

| # | Buffer | Area (V ns) | Other figures | Outcome |
|---|---|---|---|---|
| 1 | Five-transistor follower: lvt NMOS pair 100/0.5, lvt PMOS mirror 10/1, 100 uA tail from vbn | 0.096 | peak 47 mV; the kick's slow tail shows through 1/gm of the pair | area |
| 2 | NMOS source follower (lvt 100/0.5, 80 uA sink) after an NMOS-pair stage, 10 uA tail | 0.063 | vmid 9.4 mV low | offset |
| 3 | 2 with the follower 60/0.15, pair and mirror at L = 2, 20 uA tail, 0.3 pF on its gate | 0.037 | vmid 14.2 mV low: the stage's output at vmid + VGS (1.5 V) drops its mirror into triode | offset |
| 4 | 3 with the follower's body on its source, pair and mirror at L = 1 | 0.040 | vmid 4.4 mV low | offset |
| 5 | NMOS-pair stage and a PMOS common-source output (lvt 32/0.5, 80 uA), Miller 0.15 and 0.3 pF | 0.117, 0.101 | offset 0.03 mV, but the PMOS gives 0.70 mS at 80 uA | area |
| 6 | PMOS-pair stage (lvt 40/1, 17 uA), NMOS mirror, NMOS common-source output lvt 32/0.5 (83 uA), Miller 0.3 pF | 0.055 | offset -0.1 mV; the kick reaches the tap through the pair (tap +20 mV) | continued |
| 7 | 6 with 1 pF on the pair's tail node | 0.046 | | continued |
| 8 | 7 with the output 64/0.15 and the mirror 8/0.15 | 0.028 | offset -2.2 mV at a first-stage gain of 3 | offset |
| 9 | 8 with the mirror 8/0.5 | 0.030; 0.044 ss_hot; 0.022 ff_cold | offset 0.0, +0.5, -1.7 mV | continued |
| 10 | 9 with Miller 0.2 and 0.5 pF | 0.044, 0.044 at ss_hot | | 0.3 pF kept |
| 11 | 9 with the output 96/0.15 or 128/0.15, mirror scaled | 0.047, 0.050 at ss_hot | no more gm at ss_hot, more gate capacitance | dropped |
| 12 | 9 with the output source MVS driven from the output gate through 0.3 pF, 100 kOhm to its bias | 0.085 at ss_hot | the 37 ns recovery of that RC | dropped |
| 13 | 9, bias deck | | settle 158 ns at tt and 176.5 ns at ss_hot: the tail charges the 1 pF at start | tail capacitor dropped |
| 14 | 9 without the tail capacitor | 0.051 at ss_hot | settle 81 and 96 ns | |
| 15 | 14 with 0.17 pF on the tap | 0.041 at ss_hot | settle 87 and 118 ns | kept |
| 16 | 15 with Miller 0.1 and 0.15 pF | 0.045, 0.042 at ss_hot | phase margin 61 and 68 deg against 76 deg at 0.3 pF | 0.3 pF kept |
| 17 | 15 with a 26 uA tail | 0.039 at ss_hot | 9 uA more | not worth it |
| 18 | 17 with the output at 72 uA | 0.050 at ss_hot | | dropped |
| 19 | 15 with the mirror 2/4 in strong inversion, for noise | 0.034 | 17 nV/rtHz at 1 MHz, but VGS 0.82 V: vmid -6.2 mV at tt, -8.2 mV at ss_hot (847.5 mV) | offset |
| 20 | 15 with the mirror 12/1 (the design) | 0.030; 0.043 ss_hot; 0.021 ff_cold | offset +0.5, +0.8, -1.0 mV | kept |
| 21 | 20 with the pair 80/2 and the mirror 24/2 | 0.062 at ss_hot | mismatch sigma of the offset 1.65 mV against 3.3 mV | dropped: the slower mirror pole raises the area |

A shorter ladder was not used. The buffer alone brings the area near its floor, which is set by the
output stage's current, and the ladder's extra current would not fit the supply budget beside it.

## 5 Figures

### 5.1 Hold and release

The vmid hold testbench gives the figures below, before on 61b5cbd and after on e60fac3.

| Figure (worst of the three starts) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---:|---:|---:|---:|---:|---:|
| Settled vmid (mV) | 900.40 | 900.53 | 856.25 | 856.63 | 944.88 | 943.54 |
| vmid droop after hold rises (mV) | 219.9 | 111.4 | 217.8 | 106.5 | 220.3 | 115.3 |
| C1 from the settled vmid at the release (mV) | -5.97 | -1.25 | -20.48 | -1.53 | -1.52 | -0.40 |
| vctrl from the settled vmid at the release (mV) | -5.75 | -1.24 | -19.42 | -1.52 | -1.49 | -0.39 |
| Area of the excursion after the release (V ns) | 3.49 | 0.031 | 4.70 | 0.045 | 2.67 | 0.023 |
| Peak of the excursion (mV) | 143.2 | 25.7 | 158.1 | 29.3 | 133.3 | 21.8 |

The droop after hold rises is now a spike of under 1 ns followed by 14 mV above vmid for 5 ns, and
vmid has settled 20 ns after hold rises. The C1 error that remains at the release is donar_cp's own
(1.0 mV at tt with vmid from an ideal source in the scratch runs).

### 5.2 Bias testbench

The bias testbench gives the figures below at the three corners of the limits and the four
crossings of benches/crossings.toml, before on 61b5cbd and after on e60fac3.

| Corner | settle_ns before, after | vmid_mv before, after | vreflo_mv | vrefhi_mv | idd_ua before, after | off_ua after |
|---|---|---|---:|---:|---|---:|
| tt | 85.5, 94.5 | 900.05, 900.53 | 601.74 | 1198.4 | 155.39, 259.35 | 0.00066 |
| ss_hot | 103.0, 124.5 | 855.74, 856.63 | 572.53 | 1138.9 | 160.99, 270.40 | 0.017 |
| ff_cold | 71.0, 71.5 | 944.64, 943.54 | 631.31 | 1258.0 | 158.67, 263.87 | 0.00014 |
| ss_cold | 94.5, 129.5 | 854.66, 857.02 | 571.20 | 1138.1 | 105.28, 173.21 | 0.000028 |
| ff_hot_low | 75.5, 86.0 | 855.56, 853.61 | 572.43 | 1138.7 | 244.33, 415.58 | 0.51 |
| ss_rc_low | 68.0, 102.0 | 854.55, 856.69 | 571.61 | 1137.5 | 162.25, 267.56 | 0.000028 |
| ff_rc_high | 106.0, 108.5 | 945.44, 943.16 | 631.87 | 1259.0 | 156.46, 264.38 | 0.59 |

vreflo and vrefhi are unchanged at every corner. bias_settle (at most 200 ns) and bias_vmid (850 to
950 mV) hold everywhere; the least margin is 853.61 mV at ff_hot_low, where the ladder gives 855.56 mV
and the buffer's systematic offset is -1.95 mV. bias_current misses at ss_cold and ff_hot_low as
before (crossing_bias_current in signoff/pending); the bias currents are unchanged.

### 5.3 Supply current

The block draws 103.96 uA more at tt (259.35 against 155.39 uA in the bias testbench), 0.187 mW at
1.8 V: 4.4 uA of tail bias, 16.8 uA of tail and 82.8 uA of output stage. The buffer's currents follow
the block's bias current, so at ff_hot_low, where that current is 32.2 uA, it draws 171 uA.

### 5.4 Noise

The buffer's input-referred noise, from a scratch .noise run at tt with MV1's gate on an ideal source
at the tap's voltage, is 50.9 nV/rtHz at 10 kHz, 31.0 at 100 kHz, 28.5 at 1 MHz and 28.4 at 10 MHz.
The mirror MV3 and MV4 give about two thirds of the power and the pair the rest; flicker noise falls
below the thermal floor above 100 kHz. The closed-loop gain from the tap to vmid is 0.998 at 1 MHz and
0.993 at 10 MHz.

The vmid ac testbench (benches/vmid_ac.sp, bench vmid_ac) gives vmid's noise by source in the block as
it stands, with the tap on the ladder.

| Figure (nV/rtHz) | tt | ss_hot | ff_cold |
|---|---:|---:|---:|
| vmid at 1 MHz, before (ladder alone, same deck without the buffer's sum) | 37.5 | 47.0 | 30.4 |
| vmid at 1 MHz, after | 47.2 | 58.5 | 37.9 |
| Buffer's share at 100 kHz, 1 MHz, 10 MHz | 30.9, 28.6, 34.5 | 36.9, 34.7, 43.1 | 25.0, 22.6, 26.4 |
| Ladder's share at 1 MHz | 37.5 | 46.9 | 30.4 |

### 5.5 Output impedance

The same testbench injects a current into vmid.

| Figure | tt | ss_hot | ff_cold |
|---|---:|---:|---:|
| At 1 MHz (Ohm) | 21.6 | 27.9 | 16.0 |
| At 100 MHz (Ohm) | 766 | 986 | 568 |
| Peak (Ohm) at (MHz) | 773 at 126 | 986 at 100 | 593 at 141 |

Before, vmid saw 85.5 kOhm at 1 MHz at tt (101 kOhm at ss_hot, 72 kOhm at ff_cold).

### 5.6 Mismatch

`signoff sim signoff/donar.toml bias --corner tt --samples 20` gives vmid from 889.69 to 906.09 mV,
sigma 4.66 mV, against sigma 0.70 mV for vreflo from the ladder alone. In scratch mismatch runs of 20
seeds the buffer's offset has a sigma of 3.3 mV, of which the mirror gives 2.7 mV and the pair 1.8 mV.
Attempt 21 halved it with four times the area of both, at the cost of the area figure. The
rows hold vmid at the nominal sample only.

### 5.7 Transistor loop

The loop bench (`signoff sim signoff/donar.toml loop --corner tt`, then `--corner ss_hot,ff_cold
-j 2`, on e60fac3, schematic blocks, extracted core) gives the figures below, against the runs of
note loop-hold-handover.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---:|---:|---:|---:|---:|---:|
| overshoot_pct (transistors) | 24.8 | 16.2 | 49.2 | 47.9 | 24.8 | 10.9 |
| model_overshoot_pct | 14.2 | 14.3 | 27.1 | 27.0 | 7.4 | 7.2 |
| overshoot_error_pct (row at most 20) | 42.7, missed | 11.6 | 44.9, missed | 43.5, missed | 70.0, missed | 33.7, missed |
| settle_ns, model_settle_ns | 330, 270 | 300, 270 | 470, 390 | 450, 390 | 290, 200 | 250, 200 |
| settle_error_pct (row at most 20) | 18.2 | 10.0 | 17.0 | 13.3 | 31.0, missed | 20.0, missed by 0.0002 |
| lock_error_ps | 0.48 | 0.17 | 17.97 | 16.18 | 7.01 | 7.02 |
| lock_assert_ns | 600.4 | 540.4 | 650.4 | 630.4 | 600.4 | 520.4 |
| power_mw | 5.535 | 5.722 | 6.223 | 6.410 | 5.210 | 5.409 |

At tt both model rows are met now. At ss_hot the transistors still overshoot 48% against the
model's 27%, and at ff_cold by 11% against 7%, so the release kick was not the whole difference
there.

A direct run of the loop bench's closed-loop deck at ss_hot, with vmid, the tap, vrefhi, vreflo, vlo
and vhi saved, shows what remains. In the 100 ns after the release vmid's excursion has an area of
0.18 V ns, of which the release kick in the first 7.5 ns is 0.035 V ns; its signed area is
-0.02 V ns. The rest follows the tap, which moves from -2.4 to +5.6 mV (area 0.15 V ns). The tap
moves because vrefhi moves from -19 to +49 mV and vreflo from -9 to +3 mV while vctrl swings from
0.41 to 1.41 V past the window references and vhi trips: donar_vmon's inputs kick the ladder, and the
tap takes a few percent of it through RL2 and RL3. This reached vmid before the change as well, on
top of the ladder's 85.5 kOhm.

### 5.8 Model bench

`signoff sim signoff/donar.toml model --corner tt` on e60fac3 gives jitter_ps 7.348 (7.34 in the
README's results), relock_ns 625 (625), cold_lock_ns 2120 (2140) and bandwidths 5.55 and 8.58 MHz
(5.55, 8.58), so the buffer's noise does not show in the integrated jitter.

## 6 Open points

- model_overshoot stays missed at ss_hot and ff_cold and model_settling at ff_cold (by 0.0002%).
  With the tap on its own divider (section 7) vmid no longer follows the window references, and the
  overshoot at ss_hot is unchanged, so its cause lies elsewhere in the loop.
- vreflo and vrefhi still take donar_vmon's kicks (-15 to +49 mV on vrefhi at ss_hot), which can
  move the window's trip points while vctrl crosses them.
- The pump bench still judges hold against its 50 kOhm vdd/2 source, not the block's vmid.
- The buffer's random offset (sigma 4.7 mV at tt) is several times the ladder's, and the rows hold
  vmid at the nominal sample only.
- The relock pairs on transistors (the search run) were not rerun.

## 7 Divider for the tap

### 7.1 Failure in the loop

With the buffer in place the loop bench at ss_hot (`signoff sim signoff/donar.toml loop --corner
ss_hot` on 2c8e75d, schematic blocks, extracted core) read vmid_area_vns 0.1401 and vmid_peak_mv
28.2. vmid_release_area (at most 0.1 V ns) was missed at ss_hot only.

### 7.2 Cause

The release kick gives about 0.035 V ns of the area within 7.5 ns of the release. The rest followed
the tap, which the diagnosis run of section 5.7 showed moving from -2.4 to +5.6 mV with an area of
0.15 V ns. donar_vmon's comparator inputs kick vrefhi and vreflo while vctrl swings past them in the
step response, and the ladder carried a few percent of that kick through RL2 and RL3 to its mid
point. A low-pass on the tap would keep the area, so the tap must not share the ladder with the
window references.

### 7.3 Fix

The buffer's input now has its own divider. It is a second string of six res_high_po segments
(RB0 to RB5, 0.69 um by 120 um as RL0 to RL5), so its mid point has the ladder's ratio. A PMOS
switch MB1 on enb (4/0.15 as ML1) heads it and an NMOS MB2 with its gate on vdd (1/0.15 as ML2)
ends it, so it is off with en low and pulls the tap to vss as the ladder does. tap is the middle of
the string and keeps CT1. The ladder keeps its six segments, vreflo and vrefhi, and its mid point
is the internal node l3, which nothing else loads. The .subckt pins are unchanged.

### 7.4 Figures

The figures are from the schematic of donar_bias, on ba12878 unless a before is named. The vmid
hold testbench gives the figures below, the same as section 5.1's after figures, because no window
reference moves in that bench.

| Figure (worst of the three starts) | tt | ss_hot | ff_cold |
|---|---:|---:|---:|
| Settled vmid (mV) | 900.53 | 856.63 | 943.54 |
| vmid droop after hold rises (mV) | 111.33 | 106.50 | 115.34 |
| C1 from the settled vmid at the release (mV) | -1.25 | -1.53 | -0.40 |
| Area of the excursion after the release (V ns) | 0.031 | 0.045 | 0.023 |
| Peak of the excursion (mV) | 25.7 | 29.3 | 21.8 |

The bias testbench gives the figures below, with those of e60fac3 from section 5.2 for the
settling and the supply current.

| Corner | settle_ns before, after | vmid_mv | vreflo_mv | vrefhi_mv | ibias_ua | idd_ua before, after | off_ua |
|---|---|---:|---:|---:|---:|---|---:|
| tt | 94.5, 95.0 | 900.53 | 601.74 | 1198.4 | 19.99 | 259.35, 264.58 | 0.0011 |
| ss_hot | 124.5, 125.0 | 856.63 | 572.53 | 1138.9 | 20.96 | 270.40, 274.57 | 0.025 |
| ff_cold | 71.5, 70.5 | 943.54 | 631.31 | 1258.0 | 20.17 | 263.87, 270.39 | 0.00023 |

vmid, vreflo and vrefhi are unchanged at every corner, and bias_settle, bias_vmid and bias_current
are met. The divider draws 5.23 uA at tt (9.4 uW at 1.8 V), so the buffer and the divider
together add 109.2 uA, or 0.197 mW, to the block as it was before the buffer. The vmid ac testbench
gives the same noise and output impedance as sections 5.4 and 5.5, with the divider's share at
1 MHz now 37.5, 46.9 and 30.4 nV/rtHz at tt, ss_hot and ff_cold.

The loop bench at ss_hot gives the figures below, before on 2c8e75d and after on ba12878, with
schematic blocks and the extracted core.

| Figure | ss_hot before | ss_hot after |
|---|---:|---:|
| vmid_area_vns (row vmid_release_area, at most 0.1) | 0.1401, missed | 0.0589, met |
| vmid_peak_mv | 28.2 | 28.2 |
| overshoot_pct, model_overshoot_pct | 48.34, 27.30 | 47.90, 27.38 |
| overshoot_error_pct (row model_overshoot, at most 20) | 43.52, missed | 42.84, missed |
| settle_ns, model_settle_ns | 450, 390 | 450, 390 |
| settle_error_pct (row model_settling, at most 20) | 13.33 | 13.33 |
| lock_error_ps, lock_drift_ps | 16.20, 1.24 | 16.02, 1.10 |
| lock_assert_ns | 630.4 | 630.4 |
| power_mw | 6.410 | 6.417 |

A direct ngspice run of that bench's own deck at ss_hot (loop.sp of the ss_hot run folder on
ba12878, outside signoff), with vmid, tap, l3, vrefhi and vreflo saved, shows where the area now
comes from. Taken from each node's settled value over the 100 ns after the release, the figures are
given below. This run reads a vmid area of 0.066 V ns against the bench's 0.059 V ns.

| Node | Range (mV) | Area (V ns) |
|---|---|---:|
| vmid | -3.7 to +27.8 | 0.066 |
| tap | -0.8 to +5.6 | 0.014 |
| l3, the ladder's mid point | -7.0 to +20.1 | 0.351 |
| vrefhi | -14.5 to +49.1 | 0.638 |
| vreflo | -6.8 to +10.3 | 0.197 |

Of vmid's area, 0.035 V ns lies in the 7.5 ns after the release, as before. The tap's peak comes
0.65 ns after the release, from the kick coupled back through MV1's gate. From 10 ns on the tap
stays within 0.44 mV while l3 still moves from -7.0 to +20.1 mV. Of the 0.032 V ns that vmid gathers
after the first 7.5 ns, the tap gives 0.006 V ns, and the rest comes in steps of up to 2.1 mV about
1 ns after each reference edge, when the pump switches. The overshoot at ss_hot and its error
hardly move, so vmid's disturbance was not what separates the transistors' step response from the
model's.

## 8 Runs

| Figures | Command |
|---|---|
| Hold and release | `signoff sim benches/vmid.toml vmid_hold --corner tt,ss_hot,ff_cold -j 2` |
| Bias testbench | `signoff sim signoff/donar.toml bias --corner tt,ss_hot,ff_cold -j 2` |
| Crossings | `signoff sim benches/crossings.toml bias --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 2` |
| Noise and output impedance | `signoff sim benches/vmid.toml vmid_ac --corner tt,ss_hot,ff_cold -j 2` |
| Mismatch | `signoff sim signoff/donar.toml bias --corner tt --samples 20` |
| Transistor loop | `signoff sim signoff/donar.toml loop --corner tt`, then `--corner ss_hot,ff_cold -j 2` |
| Model | `signoff sim signoff/donar.toml model --corner tt` |
| Transistor loop, section 7 | `signoff sim signoff/donar.toml loop --corner ss_hot` |

The before runs are the same commands on 61b5cbd, whose donar_bias is the former block, except the
loop figures, which are note loop-hold-handover's. The closed-loop diagnosis ran the loop bench's
own deck (loop.sp of the ss_hot run folder) in ngspice with the extra vectors saved. Section 7's
runs are the same commands on ba12878 and, for the loop before, on 2c8e75d. The hold, bias and ac
runs of section 7 took `-j 1` in place of `-j 2` because a loop run went beside them.
