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
