# osc-layout-dac: layout of the band DAC (donar_osc_dac)

## 1 Design

The cell `donar_osc_dac` is drawn by `draw_dac` in `layout/donar_osc.tcl` from the kit's device generator, one finger per generated cell. It holds the 81 unit transistors of the band DAC (W = 1, L = 4) in a common-centroid array, the cascodes, the steering switches, the inverters that make bandb0..5, and MEN_B. The array sits on the left inside a p+ guard ring to vss. A row of ten metal3 collectors runs down its right side, and eight slices, one a leg, are stacked to the right of the collectors in bit order from the bottom (MB's cascode and MEN_B, then MD_BASE's cascode, then bits 0 to 5).

Every array row carries its units' drains on eight metal2 tracks below it, one a drain net (dacm, dacb, dac0..dac5 from the top down), and two gate tracks above it. Note that the schematic ties the gate of MB to ibias (the diode through MDCAS_M) and the gates of the 71 leg units to vdac (behind MDF), so the MB units land on the upper gate track (ibias) and the others on the lower one (vdac). Sources, and the dummies' drains and gates, go to a tapped metal1 vss bus between the rows, which ends on the guard ring. Each track ends on its own collector. Each leg's collector reaches the cascode of its slice on a straight metal2 line laid in the free slot under the row above the slice.

In each slice, the cascode (MDCAS), the switch to sum (MS), the switch to vdd (MSD), the inverter's n-device (MSI_N) and its p-device (MSI_P) are placed left to right. The leg node swk runs on a metal2 bar under the cascode and both switches. The band input runs on a metal2 track along the gate pads, and bandb returns from the inverter to the MSD gate on a second track above it. sum, vcas and enb run up to the top edge on metal3, and band0..5 and ibias run down to the bottom edge. The six p-devices share one n-well with an n-tap line to vdd. Three tapped metal1 vss lines cross the slices, so that no n-diffusion lies more than 15 um from a p-tap.

vdd and vss straps of 1.2 um metal2 run along the top and bottom edges. The bounding box is (-3.9, -11.1) to (107.0, 79.5) um, 110.9 um by 90.6 um.

## 2 Array pattern

The map gives the 11 by 11 array with the top row first (D = dummy, M = MB, B = MD_BASE, digit k = MDk). The pattern is point-symmetric about the centre unit (MD0), so every code's centroid is the array's centre, and the larger codes are spread over all radii.

```
D D D D D D D D D D D
D 5 M 4 5 4 3 5 3 4 D
D 5 5 1 5 4 3 M M B D
D 5 5 M 5 B 4 5 5 2 D
D 4 4 2 M 5 5 5 B B D
D 5 5 3 4 0 4 3 5 5 D
D B B 5 5 5 M 2 4 4 D
D 2 5 5 4 B 5 M 5 5 D
D B M M 3 4 5 1 5 5 D
D 4 3 5 3 4 5 4 M 5 D
D D D D D D D D D D D
```

The unit pitch is 5.0 um across and 7.2 um up, and unit (row r, column c), counted from the bottom left dummy, has its origin at (5.0 c, 7.2 r) um. The collectors are at x = 55.5 + 0.9 i um in the order dacm, dacb, dac0..dac5, vdac, ibias.

## 3 Pins

The table lists every interface pin. The metal3 pins are 0.4 um wide and 0.6 um long, ending on the cell's edge. The supply straps run over the whole width, from x = -3.9 to 107.0 um.

| Net | Edge | Layer | x (um) | y (um) |
|---|---|---|---|---|
| vdd | top | metal2 strap | -3.9 to 107.0 | 78.3 to 79.5 |
| vss | top | metal2 strap | -3.9 to 107.0 | 76.5 to 77.7 |
| vss | top | metal3 | -2.7 to -2.3 | 78.9 to 79.5 |
| vdac | top | metal3 | 62.5 to 62.9 | 78.9 to 79.5 |
| vcas | top | metal3 | 67.34 to 67.74 | 78.9 to 79.5 |
| sum | top | metal3 | 79.945 to 80.345 | 78.9 to 79.5 |
| enb | top | metal3 | 81.665 to 82.065 | 78.9 to 79.5 |
| vss | bottom | metal3 | -2.7 to -2.3 | -11.1 to -10.5 |
| ibias | bottom | metal3 | 63.4 to 63.8 | -11.1 to -10.5 |
| band0 | bottom | metal3 | 84.8 to 85.2 | -11.1 to -10.5 |
| band1 | bottom | metal3 | 85.7 to 86.1 | -11.1 to -10.5 |
| band2 | bottom | metal3 | 86.6 to 87.0 | -11.1 to -10.5 |
| band3 | bottom | metal3 | 87.5 to 87.9 | -11.1 to -10.5 |
| band4 | bottom | metal3 | 88.4 to 88.8 | -11.1 to -10.5 |
| band5 | bottom | metal3 | 89.3 to 89.7 | -11.1 to -10.5 |
| vss | bottom | metal2 strap | -3.9 to 107.0 | -9.3 to -8.1 |
| vdd | bottom | metal2 strap | -3.9 to 107.0 | -11.1 to -9.9 |

## 4 Checks

Before the core was assembled, the cell was checked alone by a script that drew it in Magic, ran Magic's full DRC, wrote the GDS, ran the kit's KLayout deck with its FEOL, BEOL and off-grid groups, extracted the cell flat and compared it in netgen with the DAC's 41 devices cut from `build/xschem/donar_osc.spice`. It passed only when both DRC counts were 0 and netgen reported "Circuits match uniquely" without property errors. The 40 dummies have gate, drain and source on vss and are left out by `ignore shorted`, as the sign-off LVS drops shorted dummies. A reference with MD5 set to W = 31 gives "Netlists match uniquely with property errors", so the widths are compared. Note that the KLayout deck checks a rule group only when it is switched on (`-rd feol=1 -rd beol=1 -rd offgrid=1`) and reads the top cell from `top_cell`, so the script passed all of them.

The table gives the result of the last run.

| Check | Result |
|---|---|
| Magic DRC, drc(full) | 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 items |
| netgen against the 41 DAC devices | Circuits match uniquely |

## 5 Failures met

1. vdac and ibias shorted to vss. The slice loop reused the name of the guard ring's bottom edge for its bandb track, so the bottom vss strap was drawn across row 8's drain tracks. The slice tracks were given their own names.
2. The same short stayed after the fix. Magic loaded the cell saved by the previous run from the run folder and drew over it. The build now empties its output folder of saved cells before anything is drawn.
3. LU.2 (n-diffusion farther than 15 um from a p-tap), 134 errors. The array's centre lies about 28 um from the guard ring, and the cascodes 32 um from the only slice tap. A tap was put under every vss bus between array rows, and two tapped vss lines were added beside the cascodes and the switches to sum.
4. licon.2, mcon.2 and li.3 where the row taps met the guard ring, because the contact strips came 0.115 um apart. The row taps now end on the ring's inner edge.
5. met1.2, 104 errors on the L = 0.15 fingers. A gate via centred on the pad reached 0.115 um from the top of the contact strip below. Gate vias on the slices now sit 0.07 um under the pad's top edge, so their metal1 does not reach lower than the pad.
6. dacm shorted to ibias. MDCAS_M has 5 um fingers (W = 10, nf = 2), which reached down into the bars of a slice sized for 4 um fingers. Each slice's height now follows its widest cascode finger.
7. The first LVS counted one device too many. The 40 dummies merge into one shorted device, which the reference lacks. `ignore shorted` on the extracted generator cell crashed netgen 1.5.321, so the cell is extracted flat and `ignore shorted` is applied to sky130_fd_pr__nfet_01v8.
