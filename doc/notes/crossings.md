# crossings: block benches at the crossings of the corner ranges

## 1 Failure

The locked corners pair slow devices with low supply, heat and high resistors and capacitors
(ss_hot), and fast devices with high supply, cold and low passives (ff_cold). Each block's shortest
testbench is run once at four crossings of those ranges, defined in the table below. Slow devices
with low passives are run at 1.71 V and -40 C, where their thresholds leave the least headroom.
Fast devices with high passives are run at 1.89 V and 125 C, where leakage into the high-impedance
nodes (the filtered DAC gate line, the held filter) is largest.

| Crossing   | Process | Supply | Temperature | res_high_po and cap_mim_m3_1 |
| ---------- | ------- | -----: | ----------: | ---------------------------- |
| ss_cold    | ss      | 1.71 V |       -40 C | high                         |
| ff_hot_low | ff      | 1.71 V |       125 C | low                          |
| ss_rc_low  | ss      | 1.71 V |       -40 C | low                          |
| ff_rc_high | ff      | 1.89 V |       125 C | high                         |

The table below gives every row of those testbenches at each crossing, from `make crossings` at
f7b8aa0. donar_osc is the extracted layout of the drawn core (Magic's extraction with the fingers
merged, as in every bench of signoff/donar.toml), and every other block is the schematic with
junction areas and estimated wire loads. Two rows were missed: bias_current at ss_cold and
ff_hot_low, and hold_c1 at ff_rc_high, where hold_vctrl met its limit by 0.06 mV. The hold rows were
then mended in donar_cp (3.5), and the table keeps the figures before that change.

| Block        | Row                 | Limit             |  ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| ------------ | ------------------- | ----------------- | -------: | ---------: | --------: | ---------: |
| donar_outbuf | outbuf_duty         | 47 to 53%         |    50.28 |      50.19 |     50.28 |      50.07 |
| donar_outbuf | outbuf_duty_small   | 47 to 53%         |    51.38 |      50.83 |     51.38 |      50.72 |
| donar_outbuf | outbuf_swing        | 95% at least      |    105.6 |      103.3 |     105.6 |      103.0 |
| donar_div    | divider_ratio       | 0                 |        0 |          0 |         0 |          0 |
| donar_div    | divider_restart     | 0                 |        0 |          0 |         0 |          0 |
| donar_div    | divider_speed       | 1                 |        1 |          1 |         1 |          1 |
| donar_pfd    | perr_flag           | 0                 |        0 |          0 |         0 |          0 |
| donar_pfd    | pfd_clear           | 0                 |        0 |          0 |         0 |          0 |
| donar_pfd    | pfd_reset_pulse     | 100 to 400 ps     |    319.3 |      242.3 |     319.3 |      209.3 |
| donar_pfd    | pfd_skew            | 5 ps at most      |     0.02 |       0.10 |      0.02 |       0.13 |
| donar_cp     | pump_up_current     | 5% at most        |     3.87 |       2.25 |      3.87 |       2.80 |
| donar_cp     | pump_dn_current     | 5% at most        |     1.55 |       1.80 |      1.55 |       2.25 |
| donar_cp     | pump_dummy          | 30 mV at most     |     19.7 |       26.0 |      21.7 |       26.2 |
| donar_cp     | pump_aligned_charge | -2 to 2 fC        |     0.83 |       0.32 |      0.83 |       0.41 |
| donar_cp     | hold_vctrl          | 5 mV at most      |     4.27 |       3.15 |      4.22 |       4.94 |
| donar_cp     | hold_c1             | 5 mV at most      |     4.31 |       3.25 |      4.19 |   **5.05** |
| donar_vmon   | vmon_trip_low       | -20 to 20 mV      |     6.47 |      -7.10 |      6.47 |      -6.94 |
| donar_vmon   | vmon_trip_high      | -20 to 20 mV      |    -9.49 |      -8.02 |     -9.49 |      -8.33 |
| donar_bias   | bias_settle         | 200 ns at most    |     70.5 |       31.5 |      62.5 |       61.5 |
| donar_bias   | bias_vmid           | 850 to 950 mV     |    854.7 |      855.6 |     854.5 |      945.4 |
| donar_bias   | bias_current        | 17 to 23 uA       | **13.4** |   **32.2** |      21.0 |       20.1 |
| donar_osc    | range_low           | 600 MHz at most   |    359.2 |      299.1 |     310.2 |      311.4 |
| donar_osc    | range_high          | 1000 MHz at least |   1375.1 |     1363.0 |    1381.6 |     1386.3 |
| donar_osc    | band_overlap        | 10% at least      |     83.1 |       85.8 |      86.5 |       82.0 |
| donar_osc    | osc_settle          | 200 ns at most    |    129.3 |      131.4 |     168.4 |      127.4 |
| donar_osc    | kvco_flat_low       | 0.75 to 1.25      |    0.862 |      0.913 |     0.864 |      0.930 |
| donar_osc    | kvco_flat_high      | 0.75 to 1.25      |    0.994 |      1.030 |     0.981 |      1.031 |

The vco bench also prints the loop product iref Kvco / N at icp code 4, which the oscillator and
pump must hold within 1.5 to 3.6 mA MHz/V for N = 6 and 7 and within 1.2 to 3.6 mA MHz/V for
N = 8 to 10. It is not a row. The table gives it from the same run. It leaves that range at
ff_rc_high for N = 6 and 7 and at ss_cold for N = 8 to 10. The greatest product at ss_rc_low,
3.69 before the core was drawn, is now inside the range.

| Figure (mA MHz/V)          | Range        | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| -------------------------- | ------------ | ------: | ---------: | --------: | ---------: |
| Least product, N = 6, 7    | 1.5 at least |    1.57 |       1.74 |      2.00 |   **1.30** |
| Least product, N = 8 to 10 | 1.2 at least | **1.18** |       1.68 |      1.55 |       1.29 |
| Greatest product           | 3.6 at most  |    2.39 |       2.41 |      3.21 |       1.74 |

The model bench was run at both passive crossings. Its figures come from the model fitted at that
crossing to the blocks above (the drawn core extracted, the rest schematic). The table gives them
against the specification's rows. phase_margin is missed at ss_rc_low.

| Figure                                         | Limit            |    ss_rc_low |   ff_rc_high |
| ---------------------------------------------- | ---------------- | -----------: | -----------: |
| bandwidth_min_mhz                              | 2.5 MHz at least |         3.62 |         3.92 |
| bandwidth_max_mhz                              | 10 MHz at most   |         6.67 |         5.33 |
| phase_margin_deg                               | 50 at least      |     **46.2** |         60.1 |
| Loop product over icp codes 3 to 5 (mA MHz/V)  |                  | 1.47 to 3.02 | 1.30 to 1.75 |
| cold_lock_ns                                   | 3000 ns at most  |         2160 |         2270 |
| relock_ns, worst case                          | 800 ns at most   |          775 |          775 |
| jitter_ps                                      | 12 ps at most    |         8.57 |         8.48 |
| Carrier of the jitter estimate (MHz)           | 1000             |         1014 |         1008 |
| Kvco fit error                                 |                  |         3.9% |         2.7% |
| R C1 of the fitted filter                      |                  |      90.5 ns |     170.6 ns |

The duty bench, which feeds the ring and buffer from donar_bias, was not rerun on the drawn core at
the crossings. The figures of the earlier record (met at ss_cold by 0.2%) came from the schematic
core and no longer hold as a record.

## 2 Cause

### 2.1 Bias current

The beta multiplier in donar_bias sets a current of 1/(mu R^2). Mobility falls with heat faster
than res_high_po rises, so at one process the current climbs with temperature. The locked corners
pair heat with high resistance, which cancels most of it, and the crossings add the two terms
instead (bias-temperature).

The resistor's own spread sets a bound that no temperature coefficient removes. ss_cold and
ss_rc_low differ in their passives alone, and their currents stand at 13.4 and 21.0 uA, a ratio of
1.56. The row allows 23 / 17, or 1.35, between any two corners. A current that goes as 1/R^2 meets
it only with a resistor whose corners lie within about 7.5% of typical, and the kit's tightest,
res_generic_nd at 120 ohm/sq, spreads by 10%. A reference that meets the row at every crossing
needs a current closer to 1/R, with a voltage that is flat over temperature and process (a bandgap
voltage over a resistor), which is a new block with its own amplifier and start-up.

The vco bench feeds the ring from an ideal 20 uA, so its figures do not see this spread. The
model's oscillator fit takes the current that donar_bias gives at the corner.

### 2.2 Hold offset

The hold buffer is a five-transistor amplifier in unity feedback. Its PMOS mirror diode (MLP1)
sits at vdd minus its VSG, while MLP2 sits at vdd minus vmid, and the difference in drain voltage
times the mirror's output conductance appears as an offset over the input pair's gm. At
ff_rc_high the supply is highest and the lvt VSG lowest, so the difference is largest, and C1 at
its high extreme rings longer into the 60 ns sample (cp-hold-offset). The MAN vctrl pair shares the
same mirror, so the mirror also sets the dummy node's tracking.

### 2.3 Phase margin

The least margin lies at N = 10, vctrl 0.57 V and icp code 3, where the loop gain is lowest. The
crossover goes as the V2I gm times the filter R, so the two res_high_po resistors cancel, but the
zero at 1/(2 pi R C1) moves with both R and C1. At ss_rc_low R C1 is 90.5 ns against 125 ns at tt,
so the zero sits closest to the crossover. The smaller C2 (0.43 pF, phase-margin-extracted) raises
the ripple pole but leaves the zero where it was. With the drawn core the oscillator gain at the
slow end fell further, and the margin went from 47.3 degrees (schematic core, 0.6 pF) to 46.2.

### 2.4 Loop product

gm is mostly the V2I resistor, so the product goes as 1/R. At ff_rc_high res_high_po is high and
hot (1.21 times typical), so the product is least there, and at ss_rc_low it is low and cold (0.84
times typical), so the product is greatest. ss_cold, with high resistors and slow devices, gives the
least product for N = 8 to 10, and its ratio to ss_rc_low there (1.31) is the resistor's ratio
between the two (1.32). The filter's R cancels the resistor in the bandwidth, which stays within
3.6 to 6.7 MHz at both passive crossings. Note that the model's sweep over icp codes 3 to 5 already
reads 1.38 for N = 6 and 7 at ss_hot, as osc-loop-product records for the trim codes.

## 3 Fix

No block was changed for this record. The attempts below were run on scratch copies of the
netlists, and the figures at the locked corners come from the same scratch runs.

### 3.1 Bias current

Three changes to the beta multiplier's resistor were tried. The table gives the mean output
current in uA at every corner. Start-up (bias_settle, 30 to 82 ns) and vmid (854.5 to 945.4 mV)
were met in each case that settled.

| Attempt | Change to donar_bias                                              |    tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| ------- | ----------------------------------------------------------------- | ----: | -----: | ------: | ------: | ---------: | --------: | ---------: |
|         | As built, XR1 res_high_po 1 by 11.95 um                           | 19.99 |  20.96 |   20.17 |   13.43 |      32.17 |     20.96 |      20.09 |
| 1       | XR1 as res_generic_nd, 1 by 36 um                                 | 20.09 |  20.59 |   19.74 |   16.58 |      24.17 |     22.86 |      17.82 |
| 2       | XR1 as res_high_po 1 by 5.8 um and res_generic_nd 1 by 18 um      | 19.07 |  19.85 |   18.95 |   14.13 |      26.36 |     20.71 |      18.11 |
| 3       | As 1 (1 by 30 um), and res_generic_nd 1 by 100 um from vbn to vss | 53.09 |  36.25 |   70.83 |   46.43 |      42.89 | 46.42 | no figure |

Attempt 1 gives n-diffusion's larger temperature coefficient (1420 ppm/K against 514) to the whole
resistor, which flattens the current over temperature and keeps every locked corner within 3%
of 20 uA. It still misses both crossings, by 0.4 uA at ss_cold and 1.2 uA at ff_hot_low. Its
current at ss_rc_low over that at ss_cold is 1.38, which the resistor's spread sets, and it is above
the row's 1.35, so no length centres it. It is the best figure but is out of reach. Note
that ngspice ignores the kit's reference temperature (tref) for res_generic_nd, so its coefficient
is taken from 27 C instead of 30 C.

Attempt 2 mixes the two kinds in series. The current lies between the two pure cases, as the
coefficients predict, and both crossings are missed by more than in attempt 1.

Attempt 3 adds a CTAT term, VGS(MN1)/R2, by a resistor across the MN1 diode. At 1 by 100 um the
term takes over the loop. The current follows the threshold (36 uA at ss_hot, 71 uA at ff_cold),
which breaks the locked row, and at ff_rc_high the loop never settles. At 1 by 200 um, where the
two terms would share the current, the loop oscillates between 12 and 50 uA at tt. A summed CTAT
reference needs its own loop, start-up and compensation, which is the new block of 2.1.

### 3.2 Hold offset

The hold buffer's devices were resized on a scratch copy of donar_cp, and the pump bench was run
on it. The table gives hold_c1 in mV.

| Attempt | Change to donar_cp                                  | ff_rc_high |   tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_rc_low |
| ------- | --------------------------------------------------- | ---------: | ---: | -----: | ------: | ------: | ---------: | --------: |
|         | As built, MLP1 and MLP2 50 by 1 um                  |       5.05 | 1.44 |   1.51 |    0.29 |    4.31 |       3.25 |      4.19 |
| 1       | MLP1 and MLP2 100 by 2 um (ten 10 um fingers)       |       4.36 | 2.32 |   2.27 |    1.17 |    4.28 |       2.80 |      4.15 |
| 2       | MBN1 and MBN2 120 by 1 um (twelve fingers)          |      33.26 | 14.78 |  60.64 |   18.15 |         |            |           |
| 3       | MLP1 and MLP2 75 by 1.5 um (five 15 um fingers)     |       4.53 | 1.79 |   1.85 |    0.70 |         |            |           |

Attempt 1 halves the mirror's output conductance at the same VSG, so the drain voltage difference
between MLP1 and MLP2 moves less current. It meets hold_c1 at every crossing, with 0.64 mV to spare
at ff_rc_high and 0.72 mV at ss_cold, and raises the locked corners to 1.2 to 2.3 mV, still within
the row with 2.7 mV to spare. hold_vctrl is 4.17 mV at ff_rc_high and at most 4.26 mV (ss_rc_low)
over the crossings. The other pump rows hold at all seven corners. pump_dummy falls to 18.2 to
23.9 mV, aligned charge lies within -0.78 to 0.78 fC, and the currents are unchanged. The mirror's
gate area grows from 100 to 400 um^2, and the added capacitance on nld is what the dummy tracking
and hold settling carry. The change is in reach, and was taken (3.5).

Attempt 2 lengthens the input pair instead. At the same W/L its gate capacitance grows fourfold,
so the buffer has not settled at the 60 ns sample and the offset reads 15 to 61 mV. It breaks the
locked row and is out of reach.

Attempt 3 takes the mirror halfway, at 2.25 times the gate area of the mirror as built. It meets
hold_c1 at ff_rc_high with 0.47 mV to spare and keeps the locked corners within 0.7 to 1.9 mV. It was
not run at the other three crossings, so attempt 1, which was, is the one given in 3.5.

### 3.3 Phase margin

The filter was changed in the fitted model of each corner, whose parameter files come from the
model bench at the two passive crossings and from the same block fit run alone at tt, ss_hot and
ff_cold. The sweep is the model bench's own (every ratio, the tracker window and the lock points,
icp codes 3 to 5). The table gives the least phase margin in degrees, the bandwidth range over
the five corners, and the worst relock at ss_hot of the pairs and step-off cases (800 ns at most).

| Attempt | Change to donar_lpf                             | ss_rc_low | ff_rc_high |   tt | ss_hot | ff_cold | Bandwidth (MHz) | R C1 at ss_hot | Relock at ss_hot |
| ------- | ----------------------------------------------- | --------: | ---------: | ---: | -----: | ------: | --------------- | -------------: | ---------------: |
| 1       | As built, C2 0.43 pF (0.6 pF before)            |      46.2 |       60.1 | 55.9 |   59.1 |    51.0 | 3.62 to 6.67    |         167 ns |           765 ns |
| 2       | C1 of eight 29.7 um slices (14.2 pF) for seven  |      49.2 |       62.3 | 58.5 |   61.5 |    53.9 | 3.47 to 6.50    |         191 ns |       **855 ns** |
| 3       | R 35.8 um for 29.6 um (12.0 kOhm for 10.0 kOhm) |      52.3 |       61.9 | 59.9 |   61.6 |    56.2 | 3.96 to 7.91    |         200 ns |       **905 ns** |

Attempt 1 is the design as built. The smaller C2 did not reach the crossing, because it moves the
ripple pole and not the zero.

Attempt 2 lowers the zero by a larger C1. It gains 3 degrees, which is not enough, and R C1 at
ss_hot returns toward the 214 ns at which relock failed there (lpf-relock-zero). From ss_hot's fit the relock a full code
off rises from 765 to 855 ns (N = 10 to 6), and the worst pair reads 785 ns, so it also breaks the
locked relock row.

Attempt 3 raises R instead. The ratio of crossover to zero goes as R^2 C1, so a 20% larger R gains
as much margin as a 44% larger C1 at a smaller R C1. It meets 50 degrees at ss_rc_low with 2.3
degrees to spare, against a Kvco fit error of 3.9% there, and raises every locked corner, ff_cold
to 56.2 degrees. The greatest bandwidth rises to 7.9 MHz against 10. Relock at ss_hot, however,
rises from 765 ns to 905 ns for a release a full code off (N = 10 to 6), and the worst of the 80
pairs from 725 to 785 ns, so the locked relock row is broken and the attempt is out of reach. With
R 1.25 times and C1 of six slices, which keeps R C1 within 7% of the design's, the margin at
ss_rc_low is 50.1 degrees, inside the Kvco fit's error, and the greatest bandwidth 8.4 MHz.

R C1 spans 90.5 ns at ss_rc_low to 167 ns at ss_hot, a ratio of 1.85 set by the passives' spread
and their coefficients. The margin needs it long at the first, and relock needs it short at the
second, and the design sits at the edge of both. A filter whose zero does not follow the passives
(a trimmed or switched C1) would remove the trade, and has not been tried.

### 3.4 Loop product

The loop product is not a row, so no block was changed for it. The attempts were estimated from
the vco bench's products at icp code 4 and from the fitted linear loop over icp codes 3 to 5.

| Attempt | Change                                                       | ss_cold, N = 8 to 10 | ff_rc_high, N = 6, 7 | ss_rc_low, greatest | ss_hot, N = 6, 7 (model) |
| ------- | ------------------------------------------------------------ | -------------------: | -------------------: | ------------------: | -----------------------: |
|         | As built                                                     |                 1.18 |                 1.30 |                3.21 |                     1.38 |
| 1       | Pump current 1.16 times (beta0 or the pump's base)           |                 1.37 |                 1.51 |            **3.73** |                     1.60 |
| 2       | V2I resistors of res_generic_nd                              |                 1.31 |             **1.25** |                3.29 |                 **1.32** |
| 3       | V2I resistors 82% res_high_po and 18% res_xhigh_po, pump base 14 units for 12 |         1.28 |                 1.54 |                3.50 |                     1.63 |

Attempt 1 scales every product alike. ff_rc_high needs at least 1.15 and ss_rc_low allows at most
1.12, so no single scale meets both, and it is out of reach. The model sweep, whose points stop at
the ladder taps (vdd/3 to 2vdd/3), would meet the range at 1.16 times, but the vco bench, whose points run to
1.2 V (above 2vdd/3 at 1.71 V), reads 3.73.

Attempt 2 changes the V2I resistors for n-diffusion, whose spread is smaller (10%) but whose
coefficient is larger (1420 ppm/K). Heat and high resistance then combine worse than before, so
ff_rc_high and ss_hot fall, and the filter's res_high_po no longer cancels the V2I resistor in the
bandwidth. It is out of reach.

Attempt 3 gives the V2I resistor no slope over temperature by a share of res_xhigh_po (-2470
ppm/K), so its ratio over the corners narrows from 1.44 to 1.33. With the pump's base raised from 12
to 14 units (1.125 times at code 4), the estimate meets the range at every crossing and, over icp
codes 3 to 5, at every locked corner, with a least margin of 47.5 degrees at ss_rc_low and 52.1 at ff_cold and a greatest
bandwidth of 7.3 MHz. The figures are an estimate with the resistor ratios taken from the kit's
sheet resistances and coefficients, and no ring was simulated. It needs the drawn core's V2I
resistors redrawn and extracted again, and the pump's base devices widened, so it stays open.

### 3.5 Change taken

Only the hold attempt meets its crossing row and keeps every locked row with margin, so it was
taken into donar_cp. The table gives its device changes. Nothing else in the block changed.

| Instance | Device                      | Before                | After                   |
| -------- | --------------------------- | --------------------- | ----------------------- |
| XMLP1    | sky130_fd_pr__pfet_01v8_lvt | L = 1, W = 50, nf = 5 | L = 2, W = 100, nf = 10 |
| XMLP2    | sky130_fd_pr__pfet_01v8_lvt | L = 1, W = 50, nf = 5 | L = 2, W = 100, nf = 10 |

The pump bench was then run on the changed schematic at every corner, locked and crossed, with
`signoff sim signoff/donar.toml pump --corner tt,ss_hot,ff_cold -j 2` and
`signoff sim benches/crossings.toml pump --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 2`.
The table gives the hold rows in mV, and they equal the scratch figures of attempt 1.

| Row        |   tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| ---------- | ---: | -----: | ------: | ------: | ---------: | --------: | ---------: |
| hold_vctrl | 2.35 |   1.79 |    1.14 |    4.22 |       2.63 |      4.26 |       4.17 |
| hold_c1    | 2.32 |   2.27 |    1.17 |    4.28 |       2.80 |      4.15 |       4.36 |

The other pump rows at the locked corners are 2.02 to 2.96% current error, 18.2 to 18.9 mV of dummy
excursion and -0.78 to 0.63 fC of aligned charge. The loop and model benches run with it in the
clean-clone sign-off run that the README names.

## 4 Run

The only circuit change after f7b8aa0 is the hold mirror of 3.5, whose pump bench was run again at
every crossing; the later redraw of the schematics as wired sheets left every netlist as it was
(notes schematic-redraw-clock-path and schematic-redraw-pump-bias). The tables therefore stand for
the design as signed off.

`make crossings` ran `signoff validate benches/crossings.toml` and
`signoff sim benches/crossings.toml outbuf div pfd pump vmon bias vco --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 2`
at f7b8aa0, and failed on bias_current and hold_c1. It took 18 min 14 s and 2074 s of CPU on two
cores. The vco bench took 385, 320, 379 and 328 CPU s at the four crossings. The model bench was run
with `signoff sim benches/crossings.toml model --corner ss_rc_low,ff_rc_high -j 2`, which took
6 min 24 s and 378 and 373 CPU s.

The attempts were run on scratch copies under build/, with headers written as signoff writes them
for each corner and signoff's ngspice start-up file. In each, the case as built was run first and
gave the sign-off figures to the last printed digit (bias_current 13.4348 uA at ss_cold, hold_c1
5.05455 mV at ff_rc_high, phase margin 46.16 and 60.08 degrees at the passive crossings, and
765 ns of relock at ss_hot as in the sign-off run at f18bf58).

- Bias current: benches/bias.sp run directly in ngspice after the corner's header, on a copy of
  build/xschem/donar_bias.spice with XR1 replaced (and XR2 added in attempt 3), at all seven corners.
  Each run takes under 1 s.
- Hold offset: `python3 -m donar.pump` with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
  SIGNOFF_VDD set, on the pump bench's cells file with donar_cp replaced by a resized copy of
  build/xschem/donar_cp.spice. Each corner takes about 60 s.
- Phase margin: the model bench's linear sweep (donar.linear.sweep over the codes of the search rule)
  on each corner's donar_pll_model.param with R or C1 scaled. The files at ss_rc_low and ff_rc_high
  are the model bench's, and those at tt, ss_hot and ff_cold come from donar.fit.fit_corner run alone
  on the model bench's cells (79 to 99 s a corner), which reproduced the margins of the sign-off run
  at f18bf58 (55.9, 59.1 and 51.0 degrees). Relock at ss_hot is the model bench's relock cases (the
  80 ordered pairs over the release phases and the 8 step-off cases) from ss_hot's parameter file with
  the same scale, through donar.model.relock. The cases from codes calibrated at the other
  temperature were left out, because the block fit was run without the other temperature. Each
  relock run takes about 90 s.
- Loop product: the vco bench's products from `make crossings` scaled by the V2I resistor's ratio at
  each corner and by the pump's scale, and the linear sweep above with gm scaled alike.

## 5 Record after the loop-margin change

The dummy buffer's narrower input pair (note loop-margin-node), the filter without a drawn C2, and
the vco bench fed by donar_bias (note bench-bias-loads) changed the benches below, so `make
crossings` was run again on the tree of d33d7d9. It stopped on bias_current before the model's
line, so 7ddb075 lets the model run after a missed block row, and the model line was run on its own. The table gives
the rows that moved. The other block rows read as in section 1, and bias_current again misses at
ss_cold (13.43 uA) and ff_hot_low (32.17 uA).

| Block     | Row                 | Limit             | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| --------- | ------------------- | ----------------- | ------: | ---------: | --------: | ---------: |
| donar_cp  | pump_up_current     | 5% at most        |    3.87 |       2.25 |      3.87 |       2.80 |
| donar_cp  | pump_dn_current     | 5% at most        |    1.55 |       1.80 |      1.55 |       2.25 |
| donar_cp  | pump_dummy          | 30 mV at most     |    25.8 |       29.2 |      28.4 |       28.5 |
| donar_cp  | pump_aligned_charge | -2 to 2 fC        |    0.40 |       0.02 |      0.32 |       0.16 |
| donar_cp  | hold_vctrl          | 5 mV at most      |    4.46 |       1.41 |      4.45 |       2.97 |
| donar_cp  | hold_c1             | 5 mV at most      |    4.35 |       1.41 |      4.46 |       2.98 |
| donar_bias| bias_settle         | 200 ns at most    |    94.5 |       75.5 |      68.0 |      106.0 |
| donar_osc | range_low           | 600 MHz at most   |   210.3 |      441.8 |     330.9 |      312.6 |
| donar_osc | range_high          | 1000 MHz at least |  1232.5 |     1612.6 |    1397.8 |     1389.1 |
| donar_osc | band_overlap        | 10% at least      |    87.9 |       78.6 |      85.9 |       81.9 |
| donar_osc | osc_settle          | 200 ns at most    |   190.0 |      131.9 |     145.7 |      122.8 |
| donar_osc | kvco_flat_low       | 0.75 to 1.25      |   0.856 |      0.913 |     0.864 |      0.932 |
| donar_osc | kvco_flat_high      | 0.75 to 1.25      |   1.003 |      1.035 |     0.982 |      1.030 |

pump_dummy rises by 2 to 7 mV over the record of section 1, because the narrower pair has less gm
to sink the idle current's mismatch, and stands within 0.8 mV of its row at ff_hot_low. The vco
bench now runs the ring on the bias block's current, 13.4 uA at ss_cold and 32.2 uA at ff_hot_low,
so the bands move with it: the top band at ss_cold falls to 1232 MHz and osc_settle there rises to
190 ns, 10 ns under its row. bias_settle carries the 171 fF of the pump's and the core's vmid pins.

| Figure (mA MHz/V)          | Range        | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| -------------------------- | ------------ | ------: | ---------: | --------: | ---------: |
| Least product, N = 6, 7    | 1.5 at least |    1.53 |       1.72 |      1.98 |   **1.31** |
| Least product, N = 8 to 10 | 1.2 at least | **1.15** |      1.70 |      1.55 |       1.29 |
| Greatest product           | 3.6 at most  |    2.33 |       2.38 |      3.20 |       1.75 |

The model bench was run at the two passive crossings with `signoff sim benches/crossings.toml model
--corner ss_rc_low,ff_rc_high -j 2` on the tree of 7ddb075 (421 and 431 CPU s, beside the end of
the CI run at that commit). phase_margin is now met at ss_rc_low, so crossing_phase_margin has left
the pending list.

| Figure                                   | Limit            | ss_rc_low | ff_rc_high |
| ---------------------------------------- | ---------------- | --------: | ---------: |
| bandwidth_min_mhz                        | 2.5 MHz at least |      4.60 |       5.24 |
| bandwidth_max_mhz                        | 10 MHz at most   |      9.09 |       7.32 |
| phase_margin_deg                         | 50 at least      |     50.80 |      64.27 |
| node_phase_margin_deg (node's own filter)|                  |     50.41 |      63.99 |
| node_c2_error_pct                        |                  |    -12.38 |      -5.66 |
| cold_lock_ns                             | 3000 ns at most  |      2110 |       2230 |
| relock_ns, worst case                    | 800 ns at most   |       555 |        775 |
| jitter_ps                                | 12 ps at most    |      7.23 |       6.97 |

Relock at ff_rc_high (775 ns) is 10 ns over the 765 ns that the own row relock_held holds at the
locked corners. The row is not judged at the crossings, and the locked row's 800 ns is met. The
node's own margin at ss_rc_low is 0.4 deg under the model's, as at the locked corners (note
loop-margin-node).
