# osc-layout-v2i: layout of the V2I, bias mirrors and DAC start-up

## 1 Design

The cell donar_osc_v2i is drawn by the procedure draw_v2i from the kit's own generators. It measures 85.08 um by 59.01 um, with its origin at the lower left corner. Every device has the generator's guard ring, so each nfet sits in a p+ ring and each pfet in an n+ ring. The rings of the nmos row share a lower edge on the vss strap. The rings of the upper pmos row share an upper edge on the vdd strap, and those of the lower pmos row an upper edge on a vdd rail of their own, which a 1 um metal1 line down the left edge joins to the strap. In every case the generator's metal1 along that ring edge lands on the strap or rail.

The cell has five bands, listed here from the bottom.

| Band | y (um) | Content |
|---|---|---|
| vss strap | 0 to 1.2 | metal1, whole width |
| nmos row | 1.0 to 14.8 | MV, MR, MVE, MRE, resistor array, MCB, MDV_T, MDV_B, MDB_N, MDLZ, MDLI1_N, MDLI2_N |
| channel | 16.8 to 34.4 | 23 metal2 tracks at 0.8 um pitch, one a net |
| lower pmos row | 36.4 to 49.7 | MDLI2_P, MDLI1_P, MDB_P, MPB2, MDLR, MPB1, MDF, MPC, MDLC |
| lower vdd rail | 49.5 to 50.7 | metal1, 0.4 um to 78.4 um |
| upper pmos row | 51.7 to 58.0 | MPS, MPO, MPI, MPR, MPR2, MDV_P, MEP_S |
| vdd strap | 57.8 to 59.0 | metal1, whole width |

In each row the devices run from left to right in the order given, 2 um apart from x = 2 um. MV and MR stand side by side at the left, then the enables. The sum mirror (MPS, MPO, MPI) and the replica mirror (MPR, MPR2, MDV_P) are adjacent groups in the upper pmos row. The cascode bias (MPB2, MPB1) and MPC share the lower row with the start-up and delay devices. The lower row is ordered so that its narrow devices sit above MV and MR and the wide MDLC above the narrow start-up nfets, which leaves every device enough metal3 columns. One n-well covers both pmos rows and is tapped by every pfet's ring.

RV and RR are one res_high_po_0p35 array of ten segments of 8.5 um (x 40.7 to 49.7 um). The columns read D V R V R V R V R D. Each resistor is four segments in series, linked alternately at the bottom and at the top on metal2, and its two ends leave from the tops of columns 1 and 7 (RV) and 2 and 8 (RR). The two dummies are shorted to vss over their whole length.

Inside each transistor the gate contacts are joined by a metal1 bar (at the top for nfets, at the bottom for pfets). Drains and sources are joined by metal2 bars over the fingers, with the drain bar nearer the gate, so a diode's gate-to-drain strap crosses no other bar. A source on vdd or vss runs straight into the guard ring's metal1 edge. Each remaining terminal drops on metal3 to its channel track, and no two metal3 columns lie closer than 0.8 um. The same column carries the gate and the drain of a diode. A single finger's drain leaves on metal2 up to 0.9 um to the left and its source up to 1.7 um to the right (or back over a long gate), so the facing bars of two neighbours stay apart.

## 2 Pins

Every interface net is a labelled port on the cell's edge, as listed below (coordinates in um, cell origin at the lower left).

| Net | Edge | Layer | x1 | y1 | x2 | y2 |
|---|---|---|---|---|---|---|
| sum | left | metal2 | 0 | 33.34 | 2.00 | 33.84 |
| vcas | left | metal2 | 0 | 24.54 | 2.00 | 25.04 |
| vdac | left | metal2 | 0 | 25.34 | 2.00 | 25.84 |
| ibias | left | metal2 | 0 | 26.14 | 2.00 | 26.64 |
| enb | left | metal2 | 0 | 22.94 | 2.00 | 23.44 |
| vtail | top | metal3 | 43.69 | 58.01 | 44.19 | 59.01 |
| en | top | metal3 | 56.64 | 58.01 | 57.14 | 59.01 |
| vss | top | metal3 | 59.64 | 58.01 | 60.14 | 59.01 |
| vdd | top | metal2 | 81.78 | 58.01 | 83.38 | 59.01 |
| vctrl | right | metal2 | 83.08 | 17.34 | 85.08 | 17.84 |
| vmid | right | metal2 | 83.08 | 18.14 | 85.08 | 18.64 |
| iref | right | metal2 | 83.08 | 31.74 | 85.08 | 32.24 |

The straps are also vss along the whole bottom edge and vdd along the whole top edge, on metal1. The left and right pins end the channel tracks, whose 0.3 um width widens to 0.5 um over the last 2 um. The vss pin on the top edge is a metal3 column from the vss track, which also reaches the bottom strap.

## 3 Checks

The cell was drawn in a Magic batch run, extracted, and written to GDS. Magic's full rules (`drc style drc(full)`, `drc check`) gave no errors. The kit's KLayout deck sky130A_mr.drc, run with feol, beol and offgrid on, gave no items across its 236 rule categories. netgen with the kit's set-up compared the flat extraction (`ext2spice hierarchy off`) with the reference lines of the 29 devices in a subcircuit whose ports are the twelve interface nets, and reported "Circuits match uniquely" with no property errors. It merged 91 parallel fingers and six series resistor segments.

Before the compare, two changes are made to the extracted netlist, as the sign-off LVS makes them too. Resistors with both ends on one net (the dummies) are dropped. The fixed-width device sky130_fd_pr__res_high_po_0p35 is written as sky130_fd_pr__res_high_po with w=0.35, the name used by the schematic.

## 4 Failures met

The table lists each failure met while drawing the cell, with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| No free metal3 column at the resistor's terminal columns | MOS terminals were routed first and took columns over the resistor array | The resistor's four terminal columns are reserved before any transistor is wired |
| No free metal3 column on MDV_T (diff 1.6 um wide) | A diode took one column for its gate and another for its drain, and MDV_T has a third terminal (vcm) | The gate of a diode is strapped to its drain bar on metal2 and both use one column |
| Magic met2.2 (metal2 spacing under 0.14 um), 4 errors in MPS and MPB1 | The diode strap (0.32 um wide) met the via2 pad (0.37 um) and the drain bar (0.30 um) in notches 0.025 um wide | The strap is as wide as the via2 pad and the drain bar as tall as the via1 pads |
| The generator's cell came back without its bounding box for MPB1, so its placement failed | Both pmos rows were first drawn at y = 0 before being lifted, and MPB1 has exactly the parameters of MPS, so the second copy of one generated cell at the same spot was not made | The lower row is first drawn 30 um lower |
| No free metal3 column near MPB2, then MDLR and MDF, once the pmos devices were split into two rows (the first, single-row cell was 148 um wide) | Three rows share each x range, and wide devices took columns that narrow neighbours in the other rows needed | Narrow devices choose their columns first, the lower row is ordered as in section 1, drains search for the nearest free column, and a single finger's source may go 1.7 um right or back over its gate |
| No resistor extracted, so LVS saw 10 stray nets and no RV or RR | Magic skips the res_high_po_0p35 width test (w between 0.34 and 0.36 um) once `drc check` or `gds write` has run in the same run, and extracts the bodies as plain nodes | Extraction runs before DRC and before the GDS is written |

## 5 Notes for the top level

The procedure works in Magic's internal units through the script's drawing helpers (its part is begun with a scale of 0.005) and leaves Magic's own units unchanged. Extraction of the merged core must also run before any DRC check or GDS write in the same run, as shown in section 4. The sign-off extracts in a run of its own and is not affected.
