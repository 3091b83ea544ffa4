# faults-drawn-core: planted faults once the core is drawn

Once `signoff/donar.toml` simulates the drawn core, a fault written into the schematic alone no
longer reaches any bench, and its copy fails the match between layout and schematic instead of the
row it is aimed at. That would be counted as caught for the wrong reason, so the two faults on the
core were rewritten to change the layout script and the schematic alike, which still match.

| Fault | Layout | Schematic | Row | Seen before CI |
|---|---|---|---|---|
| dac_msb_half | 16 of the 32 MD5 units of the DAC array drawn as shorted dummies | MD5 W = 16, nf = 16 | band_overlap, then dac_msb_step (note fault-dac-step) | -232.2 % at tt (vco bench on the faulted copy); -14.97 LSB at ss_hot (dac bench) |
| v2i_resistor | one more link joins the bottoms of RV's segments 3 and 5, leaving two of its four segments between its ends | RV L = 17 um | bandwidth_high, then fit_bandwidth_high (note fault-v2i-short-bench) | 14.55 MHz at ff_cold (model bench on the faulted copy); 21.68 MHz at ff_cold with the filter fitted to the whole node (loopfit bench) |
| layout_contact | the via1 from MEN_T's drain to its metal2 riser on vtail left out | unchanged | lvs of `signoff/donar_osc.toml` | vtail split in two, MEN_T's drain alone (`signoff extract`) |

In the v2i_resistor copy, segments 3 and 5 are left as a stub in parallel from the middle of RV to a
node that nothing else joins, which carries no current. The V2I resistor at a quarter, as the fault
was first written, could not be drawn by changing the generator's width or segment length: the V2I
part's routing found no free metal3 column for the wider array and lost several nets with the
shorter one.
