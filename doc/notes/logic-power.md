# logic-power: donar_ctrl power in lock

## 1 Failure

The routed donar_ctrl draws 4.44 mW at tt_025C_1v80 with both clocks at 100 MHz, as in lock,
when OpenSTA's default activity is assumed (every input toggles at 0.1 of its clock rate). The
budget of the architecture (section 3) gives the logic 1.0 mW of the 10 mW total, and the analog
blocks take 5.55 mW in the transistor loop, so with the default activity the total reads 9.99 mW.

The default activity overstates the logic in lock, where almost no register changes. The flow
therefore simulates the routed netlist in lock and takes the power from that switching as well.
The table gives both figures from the stock flow of eed7429's configuration followed by the lock
simulation and corner runs of its run.sh (routed layout, parasitics extracted by OpenRCX at
nominal RC, stock clock tree), with the typical run's report_power.

| Group (mW) | Default activity | Switching in lock |
|---|---:|---:|
| Sequential | 1.407 | 1.189 |
| Combinational | 1.576 | 0.013 |
| Clock | 1.458 | 1.458 |
| Total (power_default_mw, power_lock_mw) | 4.44 | 2.66 |

The figure in lock is still 2.7 times the budget.

## 2 Cause

In lock the logic only counts and samples: the reference count for the watchdog, the watchdog's
own fb registers, the synchronisers and the lock detector's history. The combinational power is
therefore 13 uW, and the rest is the clock reaching 288 flip-flops at 100 MHz whether or not they
change. The table splits the lock figure by where the clock goes, from report_power -instances on
the same run and dump.

| Part | Cells | Power in lock (mW) |
|---|---:|---:|
| Clock buffers (clkbuf_16), with the clock wires and clock pins they drive | 39 | 1.25 |
| Dummy loads that balance the tree (clkinv_1 to inv_16 and bufinv_16) | 29 | 0.21 |
| Flip-flops, almost entirely the internal power of the clock pin | 288 | 1.19 |

The flip-flops draw 4.1 uW each on average. The next table gives them by block, with the number
whose output changes at all in the 2 us of the dump.

| Block | Flip-flops | Changing in lock | Power in lock (mW) |
|---|---:|---:|---:|
| regs, stored codes (codes, fractions, weights, valid) | 120 | 0 | 0.486 |
| regs, icp and rdata | 11 | 0 | 0.045 |
| tracker | 40 | 0 | 0.162 |
| band_search | 38 | 0 | 0.154 |
| sequencer | 25 | 8 | 0.110 |
| top (reset and input synchronisers, reference count) | 24 | 3 | 0.102 |
| watchdog (fb_clk) | 15 | 9 | 0.070 |
| lock_detect | 15 | 0 | 0.061 |

Only 20 flip-flops change in lock: the three bits of the reference Gray count, the watchdog's
three three-bit stages that sample it, and the sequencer's count until it saturates 255 cycles after lock. The
tracker and the lock detector must still sample vlo, vhi and perr every cycle, but the stored
codes change only when the tracker shifts a code or the bus writes one, and the band search is
idle once the band is found. The tree was built of clkbuf_16 alone, the single buffer that CTS
infers for sky130hd, with 28 dummy loads on ref_clk and one on fb_clk to balance it.

## 3 Fix

Three attempts were made. The first changed the flow only, the second was estimated from the
per-instance figures and not made, and the third gates the clocks of the idle banks in the RTL
and is taken. The table gives the figures of each.

| Attempt | power_lock_mw | power_default_mw | Setup, hold slow (ns) | Setup, hold fast (ns) | DRC, antennas | Taken |
|---|---:|---:|---|---|---|---|
| Stock tree (clkbuf_16, dummy loads) | 2.66 | 4.44 | 0.180, 0.269 | 1.954, 0.086 | 0, 0 | |
| 1 Tree of clkbuf_4, no dummy loads | 2.05 | 3.82 | 0.219, 0.600 | 1.955, 0.147 | 0, 0 | |
| 2 Clock gating of the stored codes and the band search (estimate) | 0.95 to 1.2 | | | | | no |
| 3a Clock gating of 204 flip-flops, CTS latency balancing on | 0.686 | 2.28 | -0.120, 0.274 | 1.818, 0.103 | 0, 0 | no |
| 3 Clock gating of 204 flip-flops, CTS latency balancing off | 0.565 | 3.15 | 0.243, 0.532 | 2.035, 0.128 | 0, 0 | yes |

Attempt 1 sets CTS_ARGS in config.mk to the stock arguments with `-buf_list
sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load`. CTS then builds ref_clk from 79 clkbuf_4 in two
or three levels, and fb_clk from three, and the clock group falls from 1.458 to 0.845 mW. The
flip-flops are unchanged (1.189 mW), and the cell area falls from 25,413 to 24,711 um2. The
routed netlist locks at the same time and band as before. Every slack rises, and hold at the fast
corner goes from 0.086 to 0.147 ns. The figures come from the stock flow with this
CTS_ARGS given on the make command line, and the bench run `python3 -m donar.flow` at dead18e,
with the setting in config.mk, gave the same figures in 853 s of wall and CPU time.

Attempt 2 would gate the clock of the 120 stored-code flip-flops of regs and the 38 of
band_search behind kit latch-based gates (sky130_fd_sc_hd__dlclkp). On the tree of attempt 1,
those flip-flops draw 0.64 mW and their share of the tree, in proportion to the clock pins it
drives (158 of 288), about 0.46 mW, which left an estimate of 0.95 mW with both banks gated and
1.2 mW with the stored codes alone. It was first left out as too late a change to the clocking.

Attempt 3 makes that change and widens it. A clock gate module (rtl/clock_gate.sv) latches its
enable while the clock is low and ANDs it with the clock. The flow replaces it by a wrapper of
sky130_fd_sc_hd__dlclkp_1 (flow/donar_ctrl/clock_gate.v, in VERILOG_FILES in its place), so the
routed netlist holds five kit gates, while Verilator, Icarus and the trial mapping read the latch
and AND. Each gate opens on every cycle in which a register behind it can change, so the logic is
cycle-identical to the ungated RTL. The gates are listed below.

| Gate | Clock | Flip-flops | Enable |
|---|---|---:|---|
| regs u_bank_gate | ref_clk | 123 | reset, CONTROL or band write, store, invalidate, shift |
| band_search u_search_gate | ref_clk | 29 | reset, run, or phase, busy, done, split or div_rst away from IDLE values |
| band_search u_count_gate | fb_clk | 7 | div_rst low and fb_done low |
| tracker u_step_gate | ref_clk | 32 | reset, step start, ramping, shifting, stepped, or ramp count, accumulator, late_bit or dither set |
| lock_detect u_history_gate | ref_clk | 13 | reset, perr, a set history, or a clear count not at its end (saturated when released, 0 when held) |

204 of the 288 flip-flops are gated, and in lock every gate stays closed. The gated RTL was
compared with the ungated RTL of 9d710f4 in one Icarus testbench, with random bus writes, mode
changes, enable and reset pulses, perr, vlo and vhi held for random lengths, fb between 66 and
310 MHz with stops, and stops of the reference. Over 1.2 million reference cycles (four seeds),
with 730 locks, 378 searches and 412 tracker shifts, no output and no register of a gated bank
differed at any 0.25 ns sample. The testbench flagged a difference when shift was left out of
the bank enable.

The gates also open while reset is asserted. Without that term the first logic bench run stalled
in its relock case. Verilator has no unknown state, so a reset asserted from time zero gives no
falling edge, and the registers behind a closed gate never took their reset values (icp read 0
instead of 4). The same testbench built with Verilator showed the difference from the first
reference edge and none with the term added. In silicon the asynchronous reset acts without a
clock, so the term changes nothing there. With the term, `make lint`, `make cosim`, the tests and the logic bench
pass (283 checks, 0 failures, 0 unknown outputs, 306.9 s of CPU).

The first flow run (3a) met the power at once, 0.686 mW in lock, but missed setup at the slow
corner by 0.120 ns. CTS treats the gates as macro sinks and balances the latency of the ungated
registers against the gates' insertion delay, with a chain of up to eight delay buffers. That
chain moved the launch of the tracker's falling-edge register fall_bit later than the mean clock
arrival that the output delays count from, and the half-cycle path from fall_bit to band missed.
The taken run adds `-no_insertion_delay` to CTS_ARGS, so no delay buffers are inserted and the
post-CTS repair takes the skew between gated and ungated registers. Every slack is then met, the
lowest being hold at the fast corner at 0.128 ns against 0.147 ns in attempt 1. check_setup reports no unclocked register and no unconstrained
endpoint at any corner, and the gated registers are timed through the gates (the paths of
u_regs.codes pass u_regs.u_bank_gate.u_cell/GCLK).

The table splits the lock power of the taken run by group.

| Group (mW) | Attempt 1 | Attempt 3 |
|---|---:|---:|
| Sequential | 1.189 | 0.354 |
| Combinational | 0.013 | 0.015 |
| Clock | 0.845 | 0.196 |
| Total (power_lock_mw) | 2.05 | 0.565 |

power_lock_mw is 0.565 mW against the plan's 1.0 mW budget, so the pending item logic_power,
which stood for that budget and was never a row of a configuration, has left signoff/pending. The cell area is 25,518 um2 and the die is 249.1 um by 249.1 um.
The default-activity figure also falls, to 3.15 mW (2.14 mW before the reset term), because OpenSTA propagates the enables'
default activity through the gates. The routed netlist still locks in lock_test.sv at 2025 ns at
band 28, as the RTL does.

## 4 Run

`make flow` (or `signoff sim signoff/donar.toml flow`) runs the stock flow and then simulates the
routed netlist 6_final.v in Icarus with the PDK's sky130_fd_sc_hd functional models, 10 ps a cell,
in the testbench tests/logic/lock_test.sv. The testbench releases reset, lets the band search run
with fb at 75 to 125 MHz across the bands, and once the loop is released drives fb 0.3 ns behind the
100 MHz reference with perr, vlo and vhi low. Lock is asserted at 2025 ns at band 28, and the dump
(lock.vcd beside the reports) covers the next 2 us from a reference edge. run.sh fails unless lock
holds over the whole dump. The typical run reads the dump with read_vcd after the
default-activity report, and donar/flow.py fails unless every pin but the antenna diodes takes its
activity from it. Every cell has the same delay in this simulation, so a register one buffer
later in the tree than its driver could race. The lock time and band of both trees were therefore
compared with the RTL's, which reaches lock at the same time (2025 ns) and band (28) in the same
testbench. The clock gates add a cell to the gated registers' clock paths, and the gated routed
netlist of attempt 3 locks at the same time and band.

The figures of attempt 3 come from `signoff sim signoff/donar.toml flow` on this configuration
with the reset term (784.2 s of wall time, 784.9 s of CPU), and those of 3a from the same bench with latency balancing
left on (864.8 s). Both are the routed layout with parasitics extracted by OpenRCX.
