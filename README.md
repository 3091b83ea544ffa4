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
(no block is drawn yet), except where the source says model. The three corner columns are from one
run of `signoff run signoff/donar.toml` on a clean clone (tt is 1.8 V and 27 C, ss_hot 1.71 V and
125 C, ff_cold 1.89 V and -40 C).

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Phase error over the last 16 cycles, closed loop at 1.0 GHz | 8.9 ps | 30.5 ps | 0.6 ps | 50 ps | schematic |
| Settling of a 1 ns reference step to 50 ps | 320 ns | 460 ns | 260 ns | | schematic |
| Overshoot after the step | 17.9% | 17.2% | 20.1% | | schematic |
| Supply power in lock at 1.0 GHz | 3.72 mW | 3.98 mW | 3.69 mW | 10 mW at tt | schematic |
| Band code and vctrl of the loop presets | 19, 0.913 V | 28, 0.897 V | 12, 0.926 V | | schematic |
| CPU time of the loop bench, presets included | 961 s | 864 s | 1020 s | | schematic |
| Lowest frequency (code 0, vctrl 0.5 V) | 371 MHz | 335 MHz | 402 MHz | 600 MHz at most | schematic |
| Highest frequency (code 63, vctrl 1.3 V) | 1627 MHz | 1347 MHz | 1922 MHz | 1000 MHz at least | schematic |
| Least band overlap | 85.7% | 83.4% | 86.4% | 10% | schematic |
| Kvco at vctrl 0.55, 0.9 and 1.25 V (MHz/V) | 180, 209, 204 | 105, 122, 121 | 288, 333, 315 | | schematic |

The loop bench ran beside seven other benches in that run. Alone with three other runs on the
machine it took 707 s at tt, against an aim of 10 minutes, so the aim is met only on a quiet machine.
The behavioural loop (`ngspice -b model/loop.sp`, model) settles from the same 1 ns step in 360 ns
with 17.5% overshoot, but it is not yet fitted to the blocks. The lock transient at tt is plotted in
doc/img/lock_transient.png and the band curves in doc/img/bands_tt.png, both from
`signoff sim signoff/donar.toml loop --corner tt` and `... vco --corner tt` runs of the same
netlists.

The rows on loop dynamics, jitter, spur and duty cycle of the specification are not measured yet.
They stand in `signoff/pending` with their reasons, and CI prints that list. A planted fault that
halves the band DAC's MSB folds the bands back and fails the overlap row at every corner.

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
