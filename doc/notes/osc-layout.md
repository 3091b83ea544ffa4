# osc-layout: drawn oscillator core (donar_osc)

## 1 Floorplan

The core is drawn in Magic on sky130A by `layout/donar_osc.tcl` (`make layout`), which holds one procedure for each part and one for the top cell `donar_osc`, all drawing through the helpers listed in section 1.1. The band DAC sits at the left, the V2I converter to its right beyond a 6.6 um routing channel, and the ring with its tail array on top of the V2I. The DAC is 90.6 um tall and the V2I 59.0 um, so the ring is placed over the V2I and beside the upper DAC rather than over both parts, which saves about 5,000 um2. The ring stands 10 um over the V2I, and its guard ring closes 6 um over the stages, so that two free bands wait for the devices listed in section 1.2. The picture is `doc/img/donar_osc_layout.png` (`make layout-png`).

The table gives each part's place in the core's coordinates.

| Part | Cell | x (um) | y (um) |
|---|---|---|---|
| Band DAC | donar_osc_dac | 0 to 110.9 | 0 to 90.6 |
| V2I converter | donar_osc_v2i | 117.5 to 202.58 | 0 to 59.01 |
| Ring, tail array, enable | donar_osc_ring | 119.39 to 185.39 | 69.01 to 123.01 |
| Band and ibias pins | top | 67.3 to 93.6 | -4.0 to 0 |

### 1.1 Script

The drawing helpers are defined once at the top of the script and every part uses them. Coordinates are microns, except in the V2I, which begins its cell with a scale of 0.005 and works in Magic's internal units of 5 nm. Each coordinate argument is an expression read in the caller, and every rectangle is snapped to the 5 nm grid. The table lists the helpers.

| Helper | Draws or returns |
|---|---|
| rect | one rectangle on a layer |
| via | a via1, a via2 or a stack of both, with metal pads in the part's style (the kit's pads in the ring and the top, square pads in the DAC, the V2I's own) |
| shapes | a list of rectangles and vias, several to a line |
| pin | a labelled port on metal |
| tap | a substrate or well tap, contacted over its whole area or along one line |
| device | a kit device cell, generated once for each parameter set |
| place, put | an instance by its origin, or by the lower left corner of its guard ring |
| extent, inside | a layer's bounding box in a device cell, or in a placed instance |
| finger, fingers | single-finger devices in a row with their source and drain bars (DAC) |
| column, drop | a free metal3 column and its drop to a channel track (V2I) |
| begin | a part cell made the edit cell, with its via style and units |

Each part starts from a table. The ring has one row for each device (name, type, w, l, nf, the cell it sits in and its origin), the DAC its common-centroid map and a row for each slice (cascode and switch widths and finger counts), and the V2I a row for each device (row, type, W per finger, L, nf, drain, gate, source). A V2I device is added with one table row, since its place in its row and its metal3 columns are found by the script. A DAC leg is one slice row with its units in the map. A device added to the ring is placed by its row but needs wiring of its own, because the ring's wires are drawn at fixed coordinates.

The script was rewritten from four procedures that each carried their own copy of the helpers (1392 lines) into this form (700 lines). At 4ecf485 the GDS it wrote had the same shapes on every one of its 25 layers and the same labels as the script at 93c7e9b, as a KLayout XOR of the two files showed, and the netlist that `make extracted` wrote was the same line for line. The floorplan of section 1.2 was made after that.

### 1.2 Room for additions

The next step of the core adds devices, and the floorplan leaves room for them next to the parts they join. The table lists where each addition is meant to go.

| Addition | Room |
|---|---|
| Filter on the tails' gate line between MM and MT_0..2 (0.42/10 pfet or a 100 um high-po resistor), its bypass switch and two dummy switches | band 10 um tall and 66 um wide between the V2I and the ring's bottom strap, under the tail array and beside the vtail spine |
| Tuning mirror: two pfets near MV | V2I lower pmos row, which grows to the right with each table row |
| Tuning mirror: nfet diode and three small tail legs, one beside each stage's tail units | the same band under the tail array, under the source strips that carry the tail lines |
| Two switches a stage (pull and dummy) for a defined level with en low, and about six small dummy input nfets a stage | band 6 um tall inside the guard ring over the stages' vdd strap, one 19.2 um slot a stage |
| Pins hold, out0p, out0n, out1p, out1n | the ring part's right edge, where outn and outp leave, and the core's edges |

In the V2I a table row is enough, and in the ring a row places the device, whose wires are then drawn beside the others.

## 2 Ring part

One delay stage (MN1, MN2 and MP1 to MP6) is a subcell, placed three times at a 19.2 um pitch. Its loads sit in one n-well along the top of the row, tapped under the 2 um vdd strap, with the diode load next to the pair's drain and the cross-coupled and feed-forward loads outside it. Every ring node reaches all three stages (its own drains, the next stage's inputs and the previous stage's feed-forward loads), so each node gets one metal3 track of the same 55 um length across the row, and the last stage's feedback is no longer than any other hop. The six tracks are in phase order (on0, on1, outn, op0, op1, outp), so neighbouring tracks are 60 degrees apart and none couples in antiphase. outn and outp continue to the right edge of the part for the output buffers.

The tail mirror MM and the tails MT_0..2 are two rows of one 34-finger device (W = 8, L = 1 fingers). Each row holds a dummy finger at each end and four 8-finger units, placed T0 T1 M T2 over T2 M T1 T0, so every device's centroid is the array's centre. Each stage's tail reaches its units on a metal3 line over a source strip. The enable inverter (MEI_N, MEI_P) stands right of the stages and MEN_T beside the array. A p+ ring to vss encloses the part, with 2 um vss straps at the bottom and tapped vss straps between the array rows and under the stages, and its upper side 6 um over the stages' vdd strap. vdd leaves the part on a 2.8 um metal2 drop at its right edge.

## 3 Crossing nets and supplies

Every crossing between parts is metal2 against metal3, and each net keeps one layer per direction. The table lists the routes drawn in the top cell.

| Net | From | To | Route |
|---|---|---|---|
| vtail | ring spine | V2I top pin | metal3, one 8.7 um jog in the 10 um gap over the V2I |
| en | ring bottom pin | V2I top pin | metal2 jog, metal3 down |
| enb | ring bottom pin | V2I left pin, DAC top pin | metal2 over the V2I, metal3 column in the channel, metal2 over the DAC |
| sum, vcas, vdac | DAC top pins | V2I left pins | metal2 over the DAC, metal3 columns in the channel |
| ibias | DAC bottom pin | V2I left pin, bottom edge | metal2 under the DAC, metal3 column |
| vdd | ring drop, DAC top strap | V2I top strap | metal2 drop onto the strap; metal2 from the DAC, metal3 down between channel and ring |
| vss | ring bottom strap, DAC bottom strap | V2I pin and strap | metal3 stack down; metal2 and metal1 across the channel |

## 4 Ports

Every port is labelled on metal in the top cell, as the table gives. The band, ibias, vctrl, vmid and iref labels are on the core's edge, the others on the routes next to the ring.

| Port | Layer | x (um) | y (um) |
|---|---|---|---|
| vctrl | metal2 | 202.18 to 202.58 | 17.34 to 17.84 |
| vmid | metal2 | 202.18 to 202.58 | 18.14 to 18.64 |
| iref | metal2 | 202.18 to 202.58 | 31.74 to 32.24 |
| band0..band5 | metal3 | 88.7 + 0.9 k to 89.1 + 0.9 k | -4.0 to -3.4 |
| ibias | metal3 | 67.3 to 67.7 | -4.0 to -3.4 |
| en | metal3 | 174.14 to 174.64 | 59.31 to 59.91 |
| outp | metal3 | 184.99 to 185.39 | 105.61 to 106.01 |
| outn | metal3 | 184.99 to 185.39 | 103.21 to 103.61 |
| vdd | metal2 | 182.59 to 185.39 | 59.31 to 59.91 |
| vss | metal3 | 177.14 to 177.64 | 59.31 to 59.91 |

## 5 Results

`signoff run signoff/donar_osc.toml` at e965818 (the same GDS shapes as d9ed809) ends in SIGNOFF PASS: drc (Magic full rules and the KLayout deck), lvs and pex against the schematic without its estimated wire loads, osc_range_high at every corner (1258.6 MHz at ss_hot, the lowest of the three), and the planted fault layout_contact caught by lvs. The table gives the figures of that run, the node capacitances summed from its extracted netlist.

| Figure | Value |
|---|---|
| donar_osc.area_um2 | 25,746 |
| donar_osc.wiring_fF | 2,080 |
| Ring nodes on0, on1, outn, op0, op1, outp (fF) | 28.5, 31.3, 32.4, 31.2, 31.2, 29.6 |
| Tail nodes tail0..tail2 (fF) | 45.0, 46.0, 45.9 |
| vtail (fF) | 139.7 |

The free bands of section 1.2 cost 2,433 um2 against the 23,313 um2 of the core at 93c7e9b, and the longer vtail, en and enb wires across the gap add 0.4, 0.4 and 1.0 fF. The ring nodes are unchanged. The extracted core reaches 1517 MHz in its top band at tt at e965818 as at 93c7e9b (`signoff sim signoff/donar_osc.toml osc --corner tt`, 1517.26 and 1517.27 MHz), against 1698 MHz for the schematic in the vco bench at tt. That is 0.89 of the schematic's speed, although the two benches bias the core differently (a 20 uA source against the bias block).

Each ring node carries about 30 fF of wiring, six times the 5 fF that the schematic had estimated. About 7 fF of it is coupling inside the stage to vdd and 4 fF to the tail, and the rest is the track and its neighbours.

## 6 Failures met

1. RV and RR extracted as res_generic_po (sign-off lvs: "res_generic_po: 2 in the layout, res_high_po: 0"). The GDS had no high-resistance poly marker (86/20). Magic had been run in a folder holding cells saved by an earlier run, and a lone res_high_po_0p35 cell also lost the marker when `gds write` followed `drc style drc(full)` and `drc check` in the same Magic process. The script now empties its output folder of cells before drawing and writes the GDS before anything else, and the checks run DRC on the written GDS. The marker is back and lvs passes.
2. The ring part alone had one device too many in netgen: the four dummy fingers of the tail array, all terminals on vss, merge into one shorted device. The part's own reference carried them as one shorted nfet (W = 32, L = 1). The sign-off LVS drops shorted dummies, so the core's reference needs nothing.
3. The KLayout deck reported 0 items while checking nothing, because its rule groups run only when switched on. Every KLayout run is made with `-rd feol=1 -rd beol=1 -rd offgrid=1`.
