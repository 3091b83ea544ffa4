# DONAR

DONAR is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by N = 6
to 10 and drives the clock spine of a DDR PHY at 600 MHz to 1.0 GHz, rail to rail into 60 fF. Its
oscillator is a three-stage multi-loop differential ring whose tail current comes from a 6-bit band
DAC and a V2I converter referenced to vmid, so the loop only trims the frequency and the band is
calibrated on chip. Every analog block is a transistor-level xschem schematic on the SKY130 PDK, and
the PLL top is hand-written SPICE.

## 1 Block diagram

The loop and its control pins are shown below. The control logic is not built yet, so the
testbenches drive band, icp, p, hold, div_rst, pfd_clr and en directly.

```
ref_in ---> donar_pfd --up/dn--> donar_cp --> donar_lpf --vctrl--> donar_osc ---> donar_outbuf --> clk_out (60 fF)
              ^    | perr          ^ hold        (R, C1, C2)   vmid   ^  band[5:0]      |
              |    v               |                                  |                 v
              +---- fb <-------- donar_div (/N, rst) <------------ donar_outbuf <-------+
donar_vmon: vctrl against 0.6 V and 1.2 V (vlo, vhi)     donar_bias: currents, vmid, window references
```

## 2 Results

The figures below come from the transistor schematics with junction areas and estimated wire loads
(no block is drawn yet), except where the source says model. Each was made by the run named, at the
typical corner (tt, 1.8 V, 27 C). CI runs every bench at tt, ss_hot and ff_cold and prints the rest.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Phase error over the last 16 cycles, closed loop at 1.0 GHz | 8.9 ps | 50 ps | schematic | `signoff sim signoff/donar.toml loop --corner tt` |
| Settling of a 1 ns reference step to 50 ps | 320 ns | | schematic | same |
| Overshoot after the step | 17.9% | | schematic | same |
| Supply power in lock at 1.0 GHz | 3.72 mW | 10 mW | schematic | same |
| CPU time of the loop bench, presets included | 707 s | 10 minutes | schematic | same, with three other runs on the machine |
| Lowest frequency (code 0, vctrl 0.5 V) | 371 MHz | 600 MHz at most | schematic | `signoff sim signoff/donar.toml vco --corner tt` |
| Highest frequency (code 63, vctrl 1.3 V) | 1627 MHz | 1000 MHz at least | schematic | same |
| Least band overlap | 85.7% | 10% | schematic | same |
| Kvco at 0.55, 0.9 and 1.25 V (code 19) | 180, 209, 204 MHz/V | | schematic | same |
| Settling of a 1 ns step, behavioural loop | 360 ns | | model | `ngspice -b model/loop.sp` |
| Overshoot, behavioural loop | 17.5% | | model | same |

The same loop bench at the other corners gave a phase error of 30.5 ps at ss_hot (settling in
460 ns) and 0.6 ps at ff_cold (260 ns), one run each with the same command and `--corner`. The lock
transient at tt is plotted in doc/img/lock_transient.png and the band curves in doc/img/bands_tt.png.
The loop bench's CPU time is over its 10-minute aim at tt when the machine is shared.

The rows on loop dynamics, jitter, spur and duty cycle of the specification are not measured yet.
They stand in `signoff/pending` with their reasons, and CI prints that list.

## 3 Running it

The tools are those of the machine: ngspice, xschem, OpenVAF, GNU make, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command installed on the machine, which the project
needs and does not carry. On a fresh machine:

```
python3 -m pip install -r requirements.txt
make loop     # the closed transistor loop at tt and its lock transient, doc/img/lock_transient.png
make check    # the project's tests and signoff run signoff/donar.toml
```

`signoff run` prints SIGNOFF PASS only when every check passes, and only SIGNOFF PASS is signed off.
Until the items of `signoff/pending` are met it ends SIGNOFF OPEN.

## 4 Contents

The sources are laid out as follows.

| Path | Content |
|---|---|
| cells/ | xschem schematics and symbols of the eight leaf blocks |
| spice/donar_pll.spice | PLL top |
| benches/ | ngspice testbenches of the blocks |
| donar/ | vco and loop command benches, measurements and plots (Python) |
| model/ | behavioural loop: Verilog-A oscillator and pump, XSPICE detector and divider |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review record and design notes |
