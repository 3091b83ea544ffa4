# bench-bias-loads: benches fed by donar_bias, divider clock at its real load

## 1 Failure

Three benches behind locked rows fed the oscillator from ideal parts. The vco bench took 20 uA
sources for ibosc and both buffers and a vmid source at vdd/2, the osc bench of the drawn core
(benches/osc.sp) did the same, and the spur bench fed all five bias inputs from 20 uA sources
and vmid from vdd/2 through 50 kOhm. donar_bias gives 13.4 to 32.2 uA over the crossings (note
crossings), so none of these benches saw the currents the oscillator runs on in the PLL
(design review finding R20).

The vco, osc, spur and jitter benches loaded the divider buffer with an inverter of 1 by 2 um,
3 um of gate, where donar_div puts 10.44 um of clocked TSPC gates and 4 fF of wire on clk
(design review finding R21). The DAC step bench and the enable deck of the vco bench shared that
inverter, and their pump and monitor diodes were not the blocks' own.

## 2 Fix

### 2.1 Shared loads

A module of stand-ins, donar/loads.py, holds the inputs of the blocks a bench leaves out, sized
as the schematics draw them, with junctions by the schematics' rule. Every Python deck takes them
from there, and the osc bench writes the same devices out.

| Stand-in | Node | Devices |
|---|---|---|
| donar_div clock input | divider buffer output | PMOS 5.52/0.15 um and NMOS 4.92/0.15 um gate pair, 4 fF |
| donar_cp iref diode | iref | NMOS 64/4 um, 16 fingers (MNREF) |
| donar_cp ibias diode | ibcp | NMOS 8/2 um, 2 fingers (MNB) |
| donar_cp vmid pin | vmid | 68 fF |
| donar_vmon ibias diode | ibvmon | NMOS 5/2 um (MB) |

The pump's vmid pin is the gate of its hold buffer pair and 5 fF of wire. A scratch ac deck of the
pin on the donar_cp schematic at tt (working tree of b4eec58), hold off, vctrl and c1 at 0.9 V, reads 68 fF, and 130 fF with
hold on. The stand-in takes the hold-off value. A test compares each size with the block's
netlist, so a redrawn block shows up as a failed test.

### 2.2 Decks

| Bench | Deck | Change |
|---|---|---|
| vco | band sweep (vco.deck) | donar_bias, on the buffers' supply, feeds ibosc, both buffers and vmid. The oscillator's supply current counts its reference current through a 0 V sense source. |
| vco, dac | enable deck and DAC step (vco.bias_fed_ring) | The stand-ins replace the inverter, the 40/2 um iref diode, the 8/2 um monitor diode and 20 fF on vmid. |
| osc | benches/osc.sp | donar_bias feeds ibosc, both buffers and vmid, with the stand-ins written out. Its netlist joins the configuration's include list. |
| spur | spur.circuit | donar_bias feeds all five inputs and drives vmid, vreflo and vrefhi into the pump and monitor. The divider clock takes its stand-in. |
| model | jitter.chain | The divider clock takes its stand-in, and the pump and monitor stand-ins replace diodes of 8/2 um and 64/2 um. |
| duty, ripple | duty.chain | The shared stand-ins add the 4 fF of clk wire and the pump's vmid pin to the loads it had. |

The model and loop benches fit the band law from the vco deck. The fit used to raise the deck's
ideal current to the bias block's and fit against vdd/2. It now fits against the vmid of the
bias run, the ladder's vmid that the deck now carries, and takes the other-temperature table at
vctrl equal to the ladder's vmid at that temperature.

The spur bench's cell list in the sign-off configuration does not hold donar_bias, so signoff's
netlist for it lacks the block. The bench includes the block's schematic netlist itself while
that is so, and leaves it out once the netlist defines the subcircuit.

## 3 Runs

Every figure below is from `signoff sim` at tt on the working tree of b4eec58, before and with
the change, with the drawn core extracted and the other blocks from their schematics. The model
bench's rows are the model's figures from the fit to those decks. The spur and duty rows give
the worst of their mismatch samples (8 and 10), the rest the nominal run.

| Row | Bench | Figure | Before | After | Limit |
|---|---|---|---:|---:|---|
| range_low | vco | f_low_mhz | 298.43 | 298.17 | 600 at most |
| range_high | vco | f_high_mhz | 1503.44 | 1503.00 | 1000 at least |
| band_overlap | vco | overlap_pct | 84.60 | 84.61 | 10 at least |
| osc_settle | vco | settle_ns | 117.06 | 143.40 | 200 at most |
| kvco_flat_low | vco | alpha_gm_low_ratio | 0.9029 | 0.9055 | 0.75 to 1.25 |
| kvco_flat_high | vco | alpha_gm_high_ratio | 1.0248 | 1.0263 | 0.75 to 1.25 |
| dac_msb_step | dac | msb_step_lsb | 0.9976 | 0.9984 | 0.5 to 1.5 |
| osc_range_high | osc | f_high_mhz | 1517.77 | 1517.32 | 1000 at least |
| reference_spur | spur | ref_spur_dbc | -71.50 | -71.56 | -35 at most |
| cold_start_lock | model | cold_lock_ns | 2190 | 2180 | 3000 at most |
| relock | model | relock_ns | 635 | 635 | 800 at most |
| bandwidth_low | model | bandwidth_min_mhz | 4.2006 | 4.2000 | 2.5 at least |
| bandwidth_high | model | bandwidth_max_mhz | 6.2151 | 6.2152 | 10 at most |
| phase_margin | model | phase_margin_deg | 55.857 | 55.855 | 50 at least |
| jitter | model | jitter_ps | 8.759 | 8.758 | 12 at most |
| jitter_stretch | model | jitter_ps | 8.759 | 8.758 | 8 at most (stretch, pending) |
| lock_typical, lock_corners | loop | lock_error_ps | 3.257 | 3.257 | 50 at most |
| power | loop | power_mw | 5.553 | 5.553 | 10 at most |
| model_settling | loop | settle_error_pct | 6.250 | 6.250 | 20 at most |
| model_overshoot | loop | overshoot_error_pct | 3.480 | 3.801 | 20 at most |
| lock_drift | loop | lock_drift_ps | 0.199 | 0.199 | 10 at most |
| duty_cycle | duty | duty_pct | 48.529 | 48.530 | 45 to 55 |
| supply_ripple_jitter | ripple | period_jitter_pp_ps | 10.77 | 10.85 | 40 at most |

At tt the bias block gives 19.99 uA, so the frequencies move by 0.03% at most. The benches now
follow the bias block's current at the other corners, where the ideal 20 uA stood in before.
The spur samples move one by one (sample 4 from -83.1 to -76.8 dBc), because the bias block's
devices and the ladder now draw mismatch of their own, while the worst sample stays at -71.5 dBc.
The loop bench's transistor figures are unchanged. Its model overshoot error rises by 0.3 points,
because the model's V2I is now fitted against the ladder's vmid rather than vdd/2.

osc_settle rose by 26 ns. A scratch run of the vco bench's enable settling at tt, code 24, with
the pump's vmid stand-in at 20 fF and the rest as changed, reads 118.1 ns, so nearly all of the rise comes from the 68 fF of the pump's vmid pin,
which slows the ladder's vmid after en. The oscillator's own vmid pin reads 103 fF in a scratch
ac deck of the extracted core at tt, so vmid carries about 171 fF in the PLL.

The drawn core's configuration was also run with `signoff run --only faults,lvs,spec` on the
same tree with the change. The planted fault layout_contact still fails LVS, and the spec rerun
gave osc_range_high 1258.65 MHz at ss_hot and 1823.97 MHz at ff_cold (extracted core), both over
1000 MHz.

## 4 CPU

The CPU seconds are the benches' own cpu_s figures (ngspice's analysis time for the osc bench,
a plain deck). The vco, dac, osc, model and loop rows are from runs of the two trees side by
side on an otherwise lightly loaded machine, the spur, duty and ripple rows from one batch of
every bench at once.

| Bench | Before (s) | After (s) | Change |
|---|---:|---:|---:|
| vco | 341.5 | 438.2 | +28% |
| dac | 11.8 | 11.6 | -2% |
| osc | 12.2 | 13.3 | +9% |
| spur, 8 samples | 507.5 | 617.9 | +22% |
| model | 375.2 | 392.6 | +5% |
| loop | 821.7 | 846.1 | +3% |
| duty, 10 samples | 301.9 | 304.3 | +1% |
| ripple | 96.0 | 107.3 | +12% |

In the vco bench the bias block adds 37 devices to about 170 transistors and resistors of the
oscillator, its buffers and their loads. The speed run of the band sweep took about the same
time points (2,182 against 2,144) and 47% more device load time. The model and loop benches
pay the same in their fit's band table. The loop bench stays over its CPU cap, where its pending
row loop_bench_cpu already stood.

## 5 Open points

- osc_settle read 163.7 ns at ss_hot before the change (note osc-settle-extracted). If the
  pump's vmid pin adds there what it adds at tt, ss_hot comes near the 200 ns limit. The vco
  bench was run at tt alone.
- The bias bench and the fit's bias deck put 20 fF on vmid for the pump and the oscillator
  together, where the two pins read 171 fF. With 171 fF the bias bench's settling reads 85.5 ns
  at tt against 60.5 ns (limit 200 ns), in direct ngspice runs of its deck on the working tree of
  b4eec58 (schematic).
- The spur bench needs donar_bias in its cell list in the sign-off configuration, after which
  its own include of the schematic netlist falls away by itself.
