# DONAR behavioural loop

## 1 Design

The behavioural loop is the reference that the transistor loop is compared with. It runs in ngspice with the oscillator and the pump with its filter in Verilog-A (compiled by OpenVAF with `make osdi`) and the detector and divider as XSPICE digital models.

The oscillator integrates its frequency, f = f_band + kvco (vctrl - vmid), into a phase node that counts cycles and is never wrapped. Both outputs are shaped as vdd/2 (1 ± tanh(k sin 2πφ)), so the clock is continuous in time and close to rail to rail. Near every output crossing the model halves the time step until it reaches `edge_step`, because an `adc_bridge` only sees an edge at the next time point.

The pump sources `icp` into vctrl while up is high and sinks it while dn is high, with levels taken smoothly about vdd/2. Its current falls off softly within `vsat` of either rail. R connects vctrl to the C1 node, C2 sits on vctrl, and hold ties both nodes to vmid through `ron`. C1 is a true state behind R, so its charge carries across a change of mode.

The detector is a tristate pair of D flip-flops whose reset is the AND of both outputs, delayed by `t_reset`, ORed with clr. perr is high while up and dn differ for longer than `window`. The divider is a down counter loaded with N from p[3:0]. It reloads on the clock edge after the count reaches 1, where fb rises for one clock period. While rst is high the count is loaded asynchronously and fb is held low, so the first fb rising edge after release follows the Nth clk rising edge.

## 2 Blocks

The four blocks and their ports are listed below. The Verilog-A node for the C1 plate is `vc1`, because `c1` is the capacitor's parameter.

| Block | File | Ports | Parameters (default) |
|---|---|---|---|
| donar_vco | donar_vco.va | vctrl outp outn | f_band (1 GHz), kvco (200 MHz/V), vmid (0.9 V), vdd (1.8 V), sharpness (6), phase0 (0.5), edge_step (1 ps), fmin (10 MHz) |
| donar_pump | donar_pump.va | up dn hold vmid vctrl vc1 | icp (100 uA), r (10 kOhm), c1 (16 pF), c2 (0.6 pF), ron (200 Ohm), vdd (1.8 V), vlogic (50 mV), vsat (0.1 V) |
| donar_pfd_beh | donar_pfd.sp | ref fb clr up dn perr | vdd (1.8 V), t_in (1 ps), t_clk (60 ps), t_reset (100 ps), t_edge (10 ps), window (150 ps) |
| donar_div_beh | donar_div.sp | clk p3 p2 p1 p0 rst fb | vdd (1.8 V), t_in (1 ps), t_clk (100 ps), t_gate (10 ps), t_edge (10 ps) |

The delays are placeholders until they are fitted to the block testbenches. Every XSPICE delay is set explicitly, including the flip-flops' rise and fall delays, which otherwise add 1 ns.

## 3 Phase-step run

`loop.sp` closes the loop at N = 10 with a 100 MHz reference of ideal edges, icp = 100 uA and f_band = N fref, so vctrl settles at vmid. vctrl and c1 start at vmid, the divider is released at 2 ns and the first reference edge is placed on the first fb edge. The reference edge that would fall at 311.6 ns and every later one are delayed by 1 ns. The run lasts 1.5 us with `method=trap` and a 20 ps step bound. It is run from the repository root, because the OSDI paths are relative to the working directory:

```
make osdi
ngspice -b -D wavefile=build/loop_waves.txt model/loop.sp
```

The waveform file is a text table with a header line and the columns time, v(ref) and v(fb). Without `-D wavefile` it is written to `build/loop_waves.txt`. The `.param` lines at the top of the deck set N, the loop values, the step time and size, and the run length.

## 4 Results

The table compares the run with the linear loop (charge pump, filter and oscillator with a T/2 sampling delay, stepped through a third-order Pade delay). Phase error is the fb rising edge minus the reference rising edge, per reference cycle, and settling is counted from the first delayed reference edge to the first edge after which the error stays within 50 ps.

| Figure | Linear loop | Model run |
|---|---|---|
| Crossover | 3.19 MHz | |
| Phase margin | 60.3 deg (66.1 deg without delay) | |
| Closed-loop bandwidth, -3 dB | 5.02 MHz | |
| Peaking | 1.9 dB | |
| Settling to 50 ps | 364 ns | 360 ns |
| Overshoot | 19.6 % | 17.5 % (175 ps) |
| Error before the step | | 0.52 ps |
| Error spread, last 30 cycles | | 0.09 ps rms |

The run takes about 6.3 s of CPU (120,722 time points, ngspice-45 with one thread).

## 5 Limitations

The oscillator has one linear gain, with no band table yet. The pump has no mismatch, leakage or charge sharing, and the detector and divider delays are not yet fitted. Any operating point, including the one at the start of a transient, ties vctrl and c1 to vmid, and the phase node starts at `phase0`.
