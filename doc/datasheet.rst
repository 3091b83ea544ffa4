.. ============================================================================
.. datasheet.rst  DONAR clock multiplier datasheet
.. ============================================================================

================================
DONAR clock multiplier datasheet
================================

1 Description
=============

DONAR is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by
N = 6 to 10 and drives the clock spine of a DDR PHY at 600 MHz to 1.0 GHz, rail to rail into
60 fF. The memory controller changes the ratio often, so the loop relocks between any two ratios
in under a microsecond from band codes that it calibrates and stores itself.

The oscillator is a three-stage multi-loop differential ring that runs at the output frequency.
Its tail current is the sum of a 6-bit binary band DAC and a V2I converter referenced to vmid, so
the loop trims the frequency within a band and the bands set the range. The pump current is a
cascoded copy of the ring's tail reference current (iref). The loop's crossover is then
beta alpha gm R fref / 2 pi, which does not depend on N, band or process, and one pump trim (icp)
serves every mode.

The control logic, donar_ctrl, is clocked by the reference. It brings the loop up, searches the
band of each ratio by a race of 16 reference edges against 16 feedback edges, flags lock from the
detector's phase-error window and keeps the band centred while the loop runs. Every analog block
is a transistor-level schematic on the SKY130 kit, and the oscillator core (ring, band DAC, V2I and
the iref copy) is drawn in Magic.

2 Block diagram
===============

The blocks of the PLL top and the logic are connected as shown below.

.. figure:: img/block_diagram.png

   DONAR blocks and the nets between them (doc/img/block_diagram.py).

donar_bias is enabled by en and feeds bias currents to donar_osc, both donar_outbuf instances,
donar_cp and donar_vmon, vmid to donar_osc and donar_cp, and the window references to donar_vmon.
The references are taps of a res_high_po ladder across the supply at vdd/3 and 2 vdd/3 (0.6 V and
1.2 V at 1.8 V), so the vctrl window follows vdd. vmid is driven by a two-stage unity-gain buffer
from a divider of its own, so that the pump's hold buffer and donar_vmon's comparators cannot move
the oscillator's V2I reference. Two donar_outbuf instances are placed on the oscillator's outputs,
one driving clk_out and the other the divider. The analog blocks form the hand-written top
donar_pll, and donar_ctrl is synthesisable SystemVerilog for sky130_fd_sc_hd.

3 Pins
======

The pins of the IP are listed below. The analog top (donar_pll) and donar_ctrl are joined by the
nets of the second table.

.. list-table:: Pins of the IP
   :header-rows: 1
   :widths: 18 10 8 20 44

   * - Pin
     - Direction
     - Width
     - Block
     - Function
   * - ref_in
     - in
     - 1
     - donar_pfd, donar_ctrl
     - 100 MHz CMOS reference, also ref_clk of the logic
   * - clk_out
     - out
     - 1
     - donar_outbuf
     - Output clock, 600 to 1000 MHz, rail to rail into the first spine buffer (60 fF)
   * - rst_n
     - in
     - 1
     - donar_ctrl
     - Reset, active low, asserted asynchronously and released on the second reference edge
   * - enable
     - in
     - 1
     - donar_ctrl
     - Runs the PLL. Low returns it to off with the stored codes kept
   * - mode
     - in
     - 4
     - donar_ctrl
     - Ratio N, 6 to 10. Any other value is refused
   * - addr, wdata, we
     - in
     - 4, 8, 1
     - donar_ctrl
     - Register write, sampled on the rising reference edge
   * - rdata
     - out
     - 8
     - donar_ctrl
     - Register read, registered
   * - lock, lol, cal_fail
     - out
     - 1, 1, 1
     - donar_ctrl
     - Lock, loss of lock and calibration failure flags
   * - vdd, vss
     - supply
     - 1, 1
     - all
     - 1.8 V supply (5% either way) and ground

The nets between the analog top and the logic are listed below.

.. list-table:: Nets between donar_pll and donar_ctrl
   :header-rows: 1
   :widths: 18 8 22 52

   * - Net
     - Width
     - From, to
     - Function
   * - band
     - 6
     - donar_ctrl to donar_osc
     - Band code of the tail DAC
   * - p
     - 4
     - donar_ctrl to donar_div
     - Divider ratio
   * - icp
     - 3
     - donar_ctrl to donar_cp
     - Pump current trim in sixteenths of nominal about code 4
   * - div_rst
     - 1
     - donar_ctrl to donar_div
     - Divider restart, so that fb follows N clock cycles after release
   * - pfd_clr
     - 1
     - donar_ctrl to donar_pfd
     - Detector clear
   * - hold
     - 1
     - donar_ctrl to donar_cp
     - Ties vctrl and C1 to vmid
   * - en
     - 1
     - donar_ctrl to donar_bias, donar_osc
     - Bias and oscillator enable
   * - perr
     - 1
     - donar_pfd to donar_ctrl
     - Phase error wider than the detector's window, held per comparison
   * - vlo, vhi
     - 1, 1
     - donar_vmon to donar_ctrl
     - vctrl below vdd/3, above 2 vdd/3 (0.6 V and 1.2 V at 1.8 V)
   * - fb
     - 1
     - donar_div to donar_ctrl
     - Divider output, fb_clk of the logic, loaded as section 3.1 gives
   * - vctrl
     - 1
     - donar_lpf
     - Control voltage, a port of donar_pll for observation

3.1 ref_in, fb and clk_out
--------------------------

ref_in drives the reference flip-flop of donar_pfd, the inverter that clocks its perr flip-flop,
and ref_clk of donar_ctrl. In the routed logic ref_clk drives a single sky130_fd_sc_hd__clkbuf_4,
the root of the reference clock tree, and two antenna diodes (sky130_fd_sc_hd__diode_2, 0.88 fF
each in the typical Liberty), over 22.5 fF of its own wire (OpenRCX at the typical extraction,
24.1 fF at the slow and 20.9 fF at the fast one, ``make flow`` at ff1c603). The table below gives
the detector's share from the schematic, as the charge that ref_in draws over a 0.15 ns edge
divided by vdd, and the logic's share as the Liberty capacitance of the clock buffer's pin at the
Liberty corner that the flow times nearest each analog corner. The clock buffer's own netlist from
the kit, which carries no parasitics, is simulated the same way for comparison. The logic's wire
and diodes come on top, and the route between donar_pll and donar_ctrl is not drawn yet.

The edges that ref_in accepts were found by driving a copy of donar_pfd for each reference, with the
pump's switch gates and the logic's perr input as load, against one fb sequence: 500 and 50 ps early
and late, 150, 250 and 750 ps late, and aligned. Edge times are 20% to 80% of a linear ramp. The
static offset is up less dn at alignment. A slow edge moves the moment at which the flip-flop takes
the reference, and the loop settles where up and dn balance, so a negative offset places fb and
clk_out that much after the 50% crossing of ref_in. A copy counts as correct when every comparison
gives one up and one dn pulse and none comes while clr is high, when up less dn, with the static
offset taken off, follows the fb offset within 10% and 30 ps (the detector's own transfer bends by
about 20 ps between alignment and 150 ps) and that of the 0.15 ns copy within 10% and 10 ps, when
the aligned pulses are 100 to 400 ps wide, and when perr is clear for an error seen by the detector
within 80 ps and set beyond 300 ps, which brackets its window at every corner. The lock figures of
section 6 hold for the loop bench's reference, whose edges take 151 ps from rail to rail.

.. include:: datasheet_integration.rst
   :start-after: .. ref-in-start
   :end-before: .. ref-in-end

fb, the divider output, leaves donar_pll without a buffer and drives the fb flip-flop of donar_pfd
and fb_clk of donar_ctrl. It must carry no more than the loop bench's 5 fF in all, and the lock
figures of section 6 hold for that load. In the routed logic fb_clk drives a single
sky130_fd_sc_hd__clkbuf_4 (2.11 fF in the typical Liberty) over 2.91 fF of its own wire (OpenRCX
at the typical extraction, 3.23 fF at the slow and 2.69 fF at the fast one, flow bench at
f3c2798). The logic alone therefore loads fb with 5.0 fF at the typical extraction and 5.3 fF at
the slow one (a load that no lock run has simulated), so the route between donar_pll and
donar_ctrl must add nothing to it. A heavier load slows fb's edge, the detector takes that edge
later, and the loop then locks with fb earlier at the pins, so the lock criterion (50 ps held for
16 reference cycles) fails at ss_hot.

clk_out was measured on donar_outbuf driven by donar_osc at the band code nearest 1.0 GHz, with
vctrl tied to vmid, fed by donar_bias and loaded by 60 fF, the second buffer, the divider's clock
input and the pump's and monitor's bias inputs, as in the vco bench (extracted core, schematic
blocks, 2 ps time step). Rise and fall times are taken between 20% and 80% and between 10% and
90% of vdd, averaged over eight cycles. The levels are the extremes of clk_out over the same
cycles, which overshoot each rail by a few tens of millivolts.

.. include:: datasheet_integration.rst
   :start-after: .. clk-out-start
   :end-before: .. clk-out-end

4 Register map
==============

The registers are listed below. Writes are sampled on the rising reference edge, and rdata shows
the register addressed at the previous edge. Addresses 0x3 to 0x5 and 0xB to 0xF read 0. Writes in
the two reference cycles after reset are ignored, because the reset synchroniser still holds the
registers.

.. list-table:: Registers
   :header-rows: 1
   :widths: 14 18 40 14 14

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x0
     - CONTROL
     - [2:0] icp, the same in every mode
     - read, write
     - 0x04
   * - 0x1
     - MODE
     - [3:0] ratio in use, [7] mode refused
     - read
     - 0x0A
   * - 0x2
     - STATUS
     - [7:0] as the next table
     - read
     - 0x10
   * - 0x6 to 0xA
     - BAND6 to BAND10
     - [5:0] band code of N = address, [7] valid
     - read, write
     - 0x00

The STATUS bits are as follows.

.. list-table:: STATUS bits
   :header-rows: 1
   :widths: 10 16 74

   * - Bit
     - Name
     - Meaning
   * - 0
     - lock
     - lock output
   * - 1
     - lol
     - lol output
   * - 2
     - cal_fail
     - cal_fail output
   * - 3
     - en
     - en output
   * - 4
     - hold
     - hold output
   * - 5
     - search
     - band search running
   * - 6
     - ramp
     - tracker step in progress
   * - 7
     - lost
     - watchdog event seen by the reference domain

A band code written with bit 7 set is used as calibrated, and the write re-anchors every stored
code for the tracker. A search or an invalidation in the same cycle takes priority over the write.

5 Power-up sequence
===================

The sequencer runs the steps below from the release of reset. A cycle is one reference period
(10 ns).

.. list-table:: Power-up sequence
   :header-rows: 1
   :widths: 14 40 28 18

   * - Step
     - Outputs
     - Length
     - Next
   * - Reset
     - en 0, hold 1, div_rst 1, pfd_clr 1, lock 0, lol 0, cal_fail 0, band 0, p 10, icp 4
     - while rst_n is low, then two reference edges
     - Off
   * - Off
     - en 0, hold 1, div_rst 1, pfd_clr 1
     - until enable is high and a mode of 6 to 10 has been read
     - Bias wait
   * - Bias wait
     - en 1, hold 1, div_rst 1, pfd_clr 1
     - 20 cycles (200 ns)
     - Hold settle
   * - Hold settle
     - hold 1, band at the stored code
     - 6 cycles (60 ns)
     - Release if the code is valid, else Band search
   * - Band search
     - hold 1, pfd_clr 1, div_rst released once a window
     - 7 windows of 19 cycles (1.33 us), 6 at code 63
     - Release
   * - Release
     - band at the stored code for one cycle, then div_rst, pfd_clr and hold fall on one
       reference edge
     - 1 cycle
     - Lock wait
   * - Lock wait
     - loop closed
     - until perr reads clear at 32 edges in a row, at most 160 cycles
     - Locked
   * - Locked
     - lock 1, tracker active
     - until a loss of lock, a new mode or enable low
     -

A new mode is taken once the synchronised bus has read the same value at two edges. Its stored
code is loaded and the hold settle and release are repeated, which is the relock of section 7. A
mode without a valid code is searched first. A lock wait that reaches 160 cycles, or a loss of
lock, clears the code of the mode and starts a new search. A search that ends at code 0 or 63
still releases the loop and raises cal_fail only if vctrl then stays outside the window. The DONAR
control logic document gives the search, the lock detector, the tracker and the watchdog in full.

5.1 Output clock and flags
--------------------------

clk_out follows the oscillator through its own buffer in every state and is never gated, so a block
that takes it must wait for lock before it relies on the frequency. With en low (reset and Off) the
ring is stopped and clk_out is held low. From the bias wait on the ring runs at the band code on the
pins. Through the band search hold ties vctrl to vmid and the band follows the trial codes, so
clk_out steps through frequencies between those of codes 0 and 63, from code 32 in the first window.
After the release clk_out settles to N times the reference. On a new mode hold is asserted and the
stored code of that mode is loaded, so clk_out runs at that code with vctrl at vmid until the
release, 7 reference cycles later. When the reference stops, the detector is left with fb edges
alone and holds dn, so the pump pulls vctrl down and clk_out slows until the watchdog asserts hold,
7 fb cycles after the last reference edge. clk_out then runs at the stored code with vctrl at vmid
until the reference returns. Its frequency is then that of the code at vmid, off N times 100 MHz by
up to half a band step for a code fresh from a search, as the table below gives. A code that the
tracker has carried since can sit up to half the window away (0.3 V of vctrl, 2.5 to 4 band steps,
DONAR control logic document, section 6).

.. include:: datasheet_integration.rst
   :start-after: .. flags-start
   :end-before: .. flags-end

The flags are set and cleared by the rules below, from the DONAR control logic document, section
5, and the logic's registers (modules sequencer and lock_detect). perr, vlo, vhi and enable pass
two synchroniser stages, and mode is taken once the synchronised bus has read the same value at
two edges, on the fourth reference rise after it changes.

.. list-table:: Flag rules
   :header-rows: 1
   :widths: 14 43 43

   * - Flag
     - Set
     - Cleared
   * - lock
     - perr read clear at 32 reference edges in a row after the release
     - with lol on a loss of lock, on the edge after hold rises for a new mode, at once by the
       watchdog, with enable low or in reset
   * - lol
     - perr in 4 of the last 8 samples while locked, vlo or vhi held for 33 cycles after a
       tracker step, or the watchdog (7 fb cycles after the last reference edge)
     - by the next lock, with enable low or in reset
   * - cal_fail
     - band 0 with vlo, or band 63 with vhi, held for 33 cycles with the loop released
     - by a new mode, with enable low or in reset

The transistor loop with donar_ctrl in its deck gave the lock flag below (schematic blocks,
extracted core). The cold start and search runs were made before donar_bias drove vmid through its
buffer, and the relock runs after it.

.. list-table:: Lock flag in the transistor loop
   :header-rows: 1
   :widths: 52 16 16 16

   * - Run, figure
     - tt
     - ss_hot
     - ff_cold
   * - make search, cold start at N = 10, lock from the end of reset (note loop-search-timestep)
     - 2121 ns
     - 2261 ns
     - 2271 ns
   * - make search, change to N = 6 with no stored code, lock from the change
     - 2048 ns
     - 2038 ns
     - 2078 ns
   * - make search, back to N = 10 from its stored code, lock from the change
     - 548 ns
     - 688 ns
     - 678 ns
   * - make search relock bench at 25838d9, the model's slowest pair, lock from the change
       (note loop-relock-pair)
     - 627.9 ns
     - 747.9 ns
     - 677.9 ns
   * - loop bench, lock from the first reference rise after the release (lock_assert_ns, DONAR
       control logic document, section 8)
     - 600.4 ns
     -
     -

lol and cal_fail were low at the end of each of these runs.

6 Electrical characteristics
============================

Every row of the specification's locked limits is given below at each of its corners, from one
sign-off run of both configurations. The oscillator core, donar_osc, is simulated from its
extracted layout (Magic, capacitance only, parallel fingers merged) in every bench that holds it.
Every other block is simulated from its schematic, with junction areas and estimated wire loads.
Model figures come from the behavioural loop, fitted at the corner to those block benches. The
logic rows come from the logic bench, which closes its loops around the model, and from the
OpenROAD flow.

The Source column follows the cells of each bench. The netlist column of the run's values reads
schematic for every row of the models configuration, even where the bench holds the extracted
core, so it is not used for the source. At corner compares the worst figure with the limit, and
Sign-off gives the status that the sign-off run reported for the whole row.

.. include:: datasheet_figures.rst
   :start-after: .. electrical-start
   :end-before: .. electrical-end

The power row is the supply current of the analog blocks in the transistor loop. The logic runs in
that loop through d_cosim, so its power is taken from the routed block and given in section 9, and
the IP's total at tt is the sum of the two.

The supply current at each mode is given below, from short open-loop runs of the analog blocks of
donar_pll (donar_bias, donar_osc, both donar_outbuf instances, donar_div at the mode's ratio,
donar_pfd, donar_cp and donar_vmon, schematic blocks and extracted core), each block on a vdd source
of its own. The table is the analog blocks' current from vdd. The logic's power is not in it and is
given by the flow bench (DONAR control logic document, section 8). In each run the band code is the
one whose frequency with vctrl at vmid lies nearest N times 100 MHz, chosen as the vco bench chooses
code_n6 to code_n10 but from the codes around each mode alone, icp is at code 4, vctrl is held at
vmid by a source, and ref_in is taken from the divider's output, so that every comparison of the
detector is aligned as in lock. The current is averaged over three reference cycles after two from
the divider's release. The run with en low applies the logic's Off outputs (hold, div_rst and
pfd_clr high) with the reference running.

.. include:: datasheet_integration.rst
   :start-after: .. modes-start
   :end-before: .. modes-end

With en low the bias no longer feeds the tails of the two output buffers, and the stopped ring
holds both of their inputs at vdd. Each buffer's two amplifiers then settle at the same level
between the rails (1.44 V at tt), which leaves the cross-coupled pair that follows them balanced
at 0.27 V, with current flowing from vdd to ground through it and the inverters that drive it.
This is nearly all of the current with en low (operating point of the en-low run at tt).

7 Relock time
=============

Relock runs on the model from the band code that the model's own search stored for each mode. A
pair's time runs from the change of mode to a phase error held within 50 ps for 16 reference
cycles, and is the worst over four release phases of the oscillator (0, 0.25, 0.5 and 0.75 of a
period). Two harder cases follow the pairs. The switch from N = 10 to N = 6 and 7 is released one
code either side of the stored band, and every pair is started from codes calibrated at the other
end of the temperature range and carried by the tracker.

.. include:: datasheet_figures.rst
   :start-after: .. relock-start
   :end-before: .. relock-end

8 Phase noise and jitter
========================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random
jitter is an estimate. The model bench kicks each ring node with small charges in one transient to
obtain the impulse sensitivity function, runs .noise at the bias points of the cycle for the
oscillator and the pump, and shapes each source's phase noise by the fitted loop at N = 10 and
1.0 GHz. The budget is integrated from 10 kHz to 50 MHz. The oscillator line holds the ring, the
tail mirror, the band DAC and the V2I, while the bias is kept on a line of its own.

.. include:: datasheet_figures.rst
   :start-after: .. noise-start
   :end-before: .. noise-end

The spectra at tt are plotted in section 11.

9 Area
======

Only the oscillator core is drawn. The other analog blocks are estimated from the sum of their
device areas (gate and diffusion strips of each finger, resistor and capacitor bodies, and the
footprint of each standard cell in the detector and the divider), which leaves out wiring, wells and spacing. The
logic's area is the routed area printed by the flow bench.

.. include:: datasheet_figures.rst
   :start-after: .. area-start
   :end-before: .. area-end

10 Behavioural view
===================

The behavioural view is a SystemVerilog model of the whole IP for the event-driven simulation of
a chip, in view/donar_pll_behav.sv with the top module donar_pll_behav. It instantiates donar_ctrl
from rtl/, so the sequence, the registers, the flags and the band codes are those of the product,
and surrounds it with an oscillator, a divider, a phase-frequency detector with its window flag, a
charge pump into the loop filter and the window comparators. It runs in Icarus Verilog
(``iverilog -g2012`` with view/ on the include path) at a timescale of 1 ps / 1 fs. Its pins are
those of section 3 without the supplies, as listed below. vdd and vss are left out, and the view
draws no current.

.. list-table:: Pins of the behavioural view
   :header-rows: 1
   :widths: 18 10 8 64

   * - Pin
     - Direction
     - Width
     - In the view
   * - ref_in
     - in
     - 1
     - reference of donar_ctrl and of the detector
   * - clk_out
     - out
     - 1
     - the oscillator while en is high, held low while en is low
   * - rst_n, enable, mode, addr, wdata, we
     - in
     - 1, 1, 4, 4, 8, 1
     - donar_ctrl's own
   * - rdata, lock, lol, cal_fail
     - out
     - 8, 1, 1, 1
     - donar_ctrl's own, 350 ps after the reference edge

Every output of donar_ctrl reaches the rest of the view 350 ps after the reference edge (parameter
LOGIC_DELAY), as in the co-simulated loop, so that the detector never sees the releasing edge. The
oscillator follows the band law of the fit, f = f_unit exp((alpha + kappa b) b) with
b = ln(I / 100 uA), where I is the tail current of the band DAC and the V2I at the band code and
vctrl. Its tail current rises with the bias's fitted time constant after en. The divider restarts
on div_rst as donar_div does and adds its fitted delay. The pump current is (12 + icp)/16 of the
iref copy with the fitted gains of its up and down sides, and it charges the fitted R, C1 and C2,
whose exact solution is taken between detector events. hold ties vctrl and C1 to vmid at once.
perr is set at the reference fall after a comparison whose edges lay further apart than the
fitted window (135 ps), and vlo and vhi compare vctrl with the fitted 0.602 V and 1.198 V. The
level of the transistor top's clk_out with en low is not specified, so the low level of the view
is a choice of the model, and clk_out should not be used until lock is asserted.

The fitted values and the frequency and Kvco of every code at vmid are in
view/donar_band_table.svh, which ``make view-table RUN=... RUN_NAME=...`` generates from the fit
of a loopfit or sign-off run. The committed table comes from the loopfit bench at tt on ff1c603
(``signoff sim signoff/donar.toml loopfit --corner tt``, extracted core), whose fitted linear loop
has a bandwidth of 5.55 to 8.58 MHz and a least phase margin of 60.0 deg.

The view leaves out jitter and noise, the supply and temperature, the corners other than tt, and
any analog settling beyond the loop above: the bias's start on vmid and the references, the hold
switches' time constant, the detector's reset pulse and dead zone, the pump's mismatch and charge
injection, and the disturbance of vmid at the release.

The testbench tests/view/donar_pll_behav_test.sv, run by ``make test`` through
tests/view/test_view.py, checks the view at the cold start of every mode, at each of the 20 ordered
pairs of modes from stored codes, through a stopped reference, a reference step and a reset in
lock and in the search, and reads every output for X or Z from the first reset on. The step is
compared with the fitted linear loop (cycle of the largest undershoot within 25%, overshoot within
35%). It gave the figures below on 989d4e8 (behavioural view, fit at tt), 127 checks with none
failed, in 1.3 s of CPU for 55.6 us of simulated time.

.. list-table:: Behavioural view at tt
   :header-rows: 1
   :widths: 60 22 18

   * - Figure
     - Value
     - Limit
   * - Cold start, reset to 16 cycles within 50 ps, N = 6 to 10 (ns)
     - 1966, 2026, 1956, 2046, 1996
     - at most 3000
   * - Relock, worst of the 20 ordered pairs (ns)
     - 578 (N = 6 to 9)
     - at most 800
   * - clk_out against N times 100 MHz after lock, worst of all modes and cases (%)
     - 0.0018
     - at most 0.1
   * - lol after the last reference rise, reference stopped in lock (ns)
     - 80
     - reported
   * - Overshoot after a 250 ps reference step at N = 9, view and fitted linear loop (%)
     - 16.2, 19.3
     - reported
   * - Samples of an output with X or Z after the first reset
     - 0
     - 0

11 Plots
========

Each plot names in its title the run that made it and whether it comes from the model or the
extracted core. The band curves of the oscillator at the three corners are shown below. The
shaded strip is the 600 to 1000 MHz output range, and the colour and the numbers at the curve ends
give the band code.

.. figure:: img/tuning_curves.png

   Band curves of donar_osc, codes 0 to 63, vctrl 0.5 to 1.3 V, with both buffers as load.

The band curves at tt are shown on their own below.

.. figure:: img/bands_tt.png

   Band curves of donar_osc at tt.

The transistor loop with donar_ctrl in its deck settles from a 1 ns reference step at tt as shown
below. The green band is the 50 ps lock window either side of zero, and the grey one the last 16
reference cycles, over which the lock rows are judged. Dashed lines mark the release, the 1 ns
reference step and the rise of lock.

.. figure:: img/lock_transient.png

   Phase error, vctrl and the lock flag of the transistor loop at tt, N = 10.

The phase noise at tt is shown by source below, with the free-running oscillator for comparison.

.. figure:: img/phase_noise_tt.png

   Phase noise by source at 1.0 GHz, tt, N = 10 (estimate).

The drawn oscillator core is shown below.

.. figure:: img/donar_osc_layout.png

   Layout of donar_osc in sky130A, drawn by layout/donar_osc.tcl (``make layout``) and rendered
   through KLayout with its blocks outlined from the GDS instance names (``make layout-png``).

The plots are remade from a run folder with ``make plots RUN=build/signoff/donar RUN_NAME=...``,
and the tables of sections 6 to 9 with ``make datasheet`` and the same variables.
