# osc-schematic-redraw: donar_osc drawn as a circuit

## 1 Sheet

cells/donar_osc.sch was a grid of devices joined only by net labels. It is now drawn as a circuit.
The three delay cells sit left to right in signal order, each with its loads MP1 to MP6 above the
output nodes and its pair MN1, MN2 and tail MT below. The stage-to-stage connections, the feedback
from the last stage to the first and the secondary (MP5, MP6) and push-pull (MP3, MP4) inputs run
as wires on six horizontal tracks between the loads and the pairs. Beneath the ring are the
replica, V2I and tail mirror, then the band DAC with its six steered and cascoded legs, then the
enable inverter and the DAC gate start-up. Every group has a vdd rail at its top and a vss rail at
its bottom, joined by a vdd bus on the left edge and a vss bus on the right edge. Ports are placed
at the sheet edges. Bodies that do not sit on their own source carry a vdd or vss label, as on the
SKY130 example sheets, and enb reaches MEN_T by a label. Every internal net keeps its name through
a wire label, so benches that probe internal nodes see the same names.

Instance names, models, W, L, nf, the junction expressions, the size reasons and the port order of
the .subckt line are unchanged, and cells/donar_osc.sym is untouched.

## 2 Netlist check

The netlist of the previous sheet was kept before the change, and the new sheet was netlisted by
`make build/xschem/donar_osc.spice`. The two were compared with netgen:

```
netgen -batch lvs "old.spice donar_osc" "new.spice donar_osc" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt
```

The table gives the counts netgen reported.

| Quantity | Previous sheet | Redrawn sheet |
|----------|---------------:|--------------:|
| Devices  | 110            | 110           |
| Nets     | 59             | 59            |
| Ports    | 15             | 15            |

netgen reported "Circuits match uniquely" with no property errors. Beyond netgen, every device line of the two netlists is identical once continuation lines are
joined, including the net names, and the .subckt and PININFO lines are unchanged.

## 3 Wire loads removed

The nine estimated wire loads (CP_0 to CP_2 and CN_0 to CN_2 at 5 fF on the ring nodes, CT on
vtail, CV on vdac and CC on vcas at 10 fF) and their notes were then removed, because the
capacitance extracted from the drawn layout takes their place. The wires that led only to them
went with them. The new netlist was compared with the netlist of the previous sheet by the same
netgen command. netgen finds 110 devices against 101 and 59 nets on both sides, and the only
unmatched class is the capacitor class c with nine devices. With those nine capacitor lines deleted
from the previous netlist, netgen reports "Circuits match uniquely" with no property errors, and
every other device line is identical. Exactly these nine capacitors differ and nothing else.

The vco bench still runs on the sheet without the loads, and its rows are met at tt. The table
gives its frequency figures against the schematic figures with the loads (DONAR, section 3 Results).

| Figure                              | With loads | Without loads |
|-------------------------------------|-----------:|--------------:|
| Lowest frequency, code 0 (MHz)      | 328.8      | 336.9         |
| Highest frequency, code 63 (MHz)    | 1665       | 1697.5        |
| Frequency at the 1.0 GHz code (MHz) |            | 1004.5 (code 17) |
| Band overlap (%)                    | 85.2       | 85.2          |

The ring runs about 2% faster without the loads, as expected.

## 4 Run

`make all`, then `signoff sim signoff/donar.toml vco --corner tt` (4 min 10 s), schematic with
junction areas and without estimated wire loads.
