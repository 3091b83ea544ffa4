.. ============================================================================
.. design_review.rst  findings of the plan reviews and their cover
.. ============================================================================

==========================
DONAR design review record
==========================

1 Findings
==========

The plan was reviewed twice before design work, from the specification and the plan alone. Each
finding below gives the failing case, its severity, the fix taken into the design and the test or run
that covers it. "Still open" marks a case whose test runs and misses, and each such case stands in
the pending list that CI prints.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 16-cycle count of free-running fb edges lands up to 100 MHz from the target, beyond what
       vctrl can reach.
     - Blocks the specification
     - Each search window restarts the divider and clears the detector on a reference edge, and the
       bit is decided by which 16th edge comes first.
     - Logic bench cases cold_6 to cold_10 and band_edge_0 to band_edge_3 (target just under a
       band edge, divider start phase swept); model bench cold_lock_ns at every corner.
   * - R2
     - Count-based lock and loss-of-lock assert lock on a loop slipping cycles 1 to 2% off.
     - Blocks the specification
     - Lock from perr held clear for 32 cycles; lol from perr, vmon after a band step and the
       watchdog.
     - Logic bench cases slip_1pct, slip_3pct and slip_5pct (vctrl pinned, lock stays low) and
       lol_on_slip; perr is latched per comparison in donar_pfd (pfd bench, perr_flag).
   * - R3
     - The count resolution is coarser than the band step, and a 64-cycle window breaks the 3 us
       cold start.
     - Blocks the specification
     - As R1.
     - Model bench cold_lock_ns (row cold_start_lock) at every corner.
   * - R4
     - With C1 = 24 pF, relock takes 0.84 to 0.98 us against 0.8 us.
     - Blocks the specification
     - C1 = 16 pF, C2 = 0.6 pF, a 6-bit DAC with a 20 MHz step and a divider restart at release.
     - Model bench relock_ns (row relock) over the 20 ordered pairs with the release phase swept,
       at every corner. C1 was later cut to 12.4 pF for the slow corner (R15).
   * - R5
     - The released divider phase was random, and settling from 5 to 9.5 ns of phase alone took up
       to 1.08 us.
     - Blocks the specification
     - donar_div has a rst port; fb's first edge follows the Nth clock edge after release.
     - div bench, restart_errors at every corner; logic bench check that every divider release
       falls on a reference edge; model relock cases with the release phase swept.
   * - R6
     - The relock budget had no time constant behind its 0.45 us.
     - Blocks the specification
     - As R4, with relock taken from the model.
     - Model bench relock_ns at every corner.
   * - R7
     - Holding vctrl alone leaves 92% of C1's offset, so release starts 37 MHz off.
     - Blocks the specification
     - donar_lpf brings out c1, and hold ties vctrl and c1 to the pump's buffered vmid with
       Ron C1 under 4 ns.
     - pump bench, hold_vctrl_mv and hold_c1_mv from 0.5 V and 1.3 V starts (rows hold_vctrl
       and hold_c1); the model keeps C1 behind R across a change of mode.
   * - R8
     - vmid from a resistor ladder sags behind R at cold start, so the MSB is decided 40 to 100 MHz
       slow.
     - Costs a row
     - Hold drives from the pump's vmid buffer, and the search waits for hold to settle.
     - pump bench, the same figures from a 0 V start; the logic holds for 200 ns of bias wait and
       60 ns of hold settle before the search (logic bench, cold start cases).
   * - R9
     - Codes calibrated at -40 C drift about 50 MHz at 125 C, vctrl rails and lol stays silent.
     - Blocks the specification
     - V2I referenced to vmid, donar_vmon window, tracker stepping the band and every stored code.
     - Logic bench case relock (a mode never calibrated is searched) and the tracker cases; model
       bench relock from codes calibrated with the blocks fitted at the other temperature extreme,
       at every corner, with the codes shifted in proportion to code + 8 as the tracker shifts
       them (note logic-tracker-proportional). All 20 pairs lock from those codes at every corner,
       the repair of finding L4 having made ss_hot lock (note model-relock-temperature); in the
       CI run at abf1ca1 the worst of them took 625 ns at tt, 745 ns at ss_hot and 685 ns at
       ff_cold (model).
   * - R10
     - A stopped reference freezes the flags at locked.
     - Blocks the specification
     - Watchdog clocked by fb_clk; asynchronous reset.
     - Logic bench case reference_stop, and the Icarus reset test with the reference stopped
       (logic.unknown_outputs).
   * - R11
     - An NMOS V2I gives no current at the bottom of the window at ff_cold.
     - Costs margin
     - V2I referenced to vmid.
     - vco bench, kvco_low_mhz_per_v and kvco_high_mhz_per_v at every corner.
   * - R12
     - The CI budget was set in wall time on 8 cores and overran 2 cores.
     - Costs margin
     - Budget in core-minutes; transistor loop capped at 10 minutes a corner.
     - Every command bench prints cpu_s, and the README gives the CPU of each bench and the wall
       and CPU time of the whole CI run on 8 cores and, through make check-two-cores, on 2. The
       spur and duty benches were shortened (note ci-cpu). The loop bench simulates the time up
       to the release once (note loop-single-run), and the fault v2i_resistor is aimed at the
       short loopfit bench (note fault-v2i-short-bench). The clean-clone CI run at 3b86fd4 took
       30 min 43 s and 190 CPU minutes on 8 cores, the loop bench 480, 471 and 576 CPU s at tt,
       ss_hot and ff_cold; the run at fc18aa1 took 205 CPU minutes and the loop bench 705 s at
       ff_cold, so both stay open (ci_cpu_budget, loop_bench_cpu; README section 3.4). The fit's
       oscillator table is now timed from the corner's speed (note ci-cpu, section 8), about 150
       CPU s a run. The run at b130db4 shared the machine with other simulations and took 242 CPU
       minutes, the run at 93c7e9b, beside smaller builds, 251 CPU minutes and 40 min 12 s, the
       run at 66a4b0d on an idle machine 242 CPU minutes and 37 min 34 s, and the run at 0dfae5c,
       also idle, 176 CPU minutes and 26 min 50 s.
       The run on two cores was last made at e252c43.
   * - R13
     - Halving a low DAC bit passes the overlap row, and f_high(k) - f_low(k+1) passes a fold-back.
     - Costs a row
     - Overlap is the intersection of adjacent ranges over a span, negative for a gap or fold-back;
       the planted fault halves the MSB.
     - Unit test on a folded band table; the planted fault dac_msb_half, which must fail the
       project's dac_msb_step row (dac bench, the band step across code 32) at every corner
       (note fault-dac-step). band_overlap judges the whole table in the spec check.
   * - R14
     - The jitter budget holds only with a stated oscillator noise target.
     - Costs margin
     - -94 dBc/Hz at 1 MHz, flicker corner under 2 MHz, in the budget table.
     - Model bench jitter_ps at every corner, with the free-running oscillator phase noise at
       1 MHz, its flicker corner and the share of each source; doc/img/phase_noise_tt.png. The
       reference-current path of donar_osc was filtered and quietened to meet the row (note
       jitter-reference-noise). Still open after three attempts: the drawn core reads -85.1
       dBc/Hz at 1 MHz at tt, and -94 dBc/Hz needs about 6.7 times the oscillator's current,
       beyond the 10 mW row (pending row osc_phase_noise).

2 Second review
===============

A second reading of the plan found six cases. The table gives each, with what the design does about it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A tracker band step of 20 MHz in lock moves the phase by about 0.7 ns and raises lol.
     - Blocks the specification (the flags)
     - Tracking steps are ramped slowly through the band DAC, bypassed during search and relock.
     - Logic bench cases track_10, track_6 and track_6_icp3: each step is a 1024-cycle
       sigma-delta ramp, and lock holds with lol low (note logic-tracker-ramp). Case track_drift
       takes two steps under a drifting reference, and checks every stored code against the
       proportional shift (note logic-tracker-proportional).
   * - S2
     - A stored code made stale by heating leaves the loop unable to lock, with no exit.
     - Blocks the specification
     - A lock-wait timeout, or lol with the reference running, clears the mode's valid bit and
       searches again.
     - Logic bench cases stale_code and lol_on_slip.
   * - S3
     - Relock from codes in service may start 60 MHz off, while the row runs from fresh codes.
     - Costs a row
     - The tracker steps the mode in service when vctrl leaves the vmon window, and moves every
       stored code in proportion to code + 8, so the other modes follow the drift. A window of one
       band step was studied and not built (note model-relock-temperature).
     - Model bench relock from codes calibrated at the other temperature extreme, with the mode
       in service held where the tracker leaves it, at every corner (finding L4 for ss_hot).
   * - S4
     - No figure measures the bias start-up from en, so a slow start at slow and cold corrupts the
       search.
     - Costs a row
     - The bias bench measures settling from en with real loads.
     - bias bench, settle_ns at every corner (bias_settle row); vco bench osc_settle, the
       oscillator's frequency settling from en with donar_bias, under the logic's 200 ns bias
       wait; the model carries the fitted bias settling from en.
   * - S5
     - Kvco may double inside the window, so bandwidth can pass at the lock point and exceed 10 MHz
       after drift.
     - Costs a row
     - Icp R Kvco held within 1.6 times over the tracker window; bandwidth taken at 0.6, 0.9 and
       1.2 V.
     - The pump now mirrors the oscillator's tail reference (R15 to R18), so the spread of Kvco
       across corners cancels in the loop. Model bench bandwidth and margin over vctrl 0.6, 0.9
       and 1.2 V at every mode and at the searched code and its neighbours.
   * - S6
     - perr as a short pulse is never sampled by the reference-clocked lock detector.
     - Blocks the specification (the flags)
     - donar_pfd latches perr per comparison and holds it past the next reference edge.
     - pfd bench, perr_errors with fb early and late; the logic synchronises perr in two stages
       and reads it at every reference edge.

3 Review of the bandwidth-tracking change
=========================================

The first transistor loop measured Kvco from 117 to 560 MHz/V over the ratios and corners, so the
pump current now mirrors the ring's tail reference current through the port iref. The review of
that change reported four findings. The table gives each with the fix and its cover.

.. list-table:: Findings of the review of the bandwidth-tracking change
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Released a full band step off at N = 6 and 7, the loop undershoots past 50 ps once
       Icp Kvco / N falls below 1.25 to 1.5 mA MHz/V, and relock reaches 0.92 to 1.0 us.
     - Costs margin
     - The allowed loop product per ratio is in the budget, and a split-window race keeps the
       nearer of two adjacent codes. The filter's C1 went from 16 to 12.4 pF, because R C1 at the
       slow corner (214 ns) set the step-off relock time (note lpf-relock-zero).
     - Model bench relock_ns with a release a full step off at N = 6 and 7 at every corner; the
       vco bench prints the loop product at the code of every ratio (product_min, product_max).
       The recorded run at 0.85 times beta is in note model-relock-step-off.
   * - R16
     - alpha gm allowed to move by half or double over the window, and an icp trim in eighths, let
       the bandwidth reach 10.2 to 11.8 MHz at ff_cold and 2.0 MHz at ss_hot.
     - Costs margin
     - alpha gm (Kvco iref / f) at vdd/3 and 2vdd/3 within 0.75 to 1.25 of its vmid value;
       icp trims in sixteenths about code 4, its reset value, the same in every mode.
     - vco bench rows kvco_flat_low and kvco_flat_high on the alpha gm ratios at every corner;
       pump bench codes 3 and 5 at 100 uA; model bench bandwidth and margin at icp 3, 4 and 5.
       The loop product at icp 3 and 5 falls slightly outside the plan's 1.5 to 3.6 mA MHz/V
       allowance (note osc-loop-product), while the model's bandwidth and margin rows hold there.
   * - R17
     - The dummy-node amplifier, with 60 uA tails, slews 43 mV/ns when 137 uA is steered through it,
       and the next switch dumps about 6 fC into C2.
     - Costs margin
     - The amplifier tails follow iref (iref/2 each, with a 10 uA floor from ibias), and
       drain-switched copies of iref feed the dummy node during a one-sided pulse.
     - pump bench with iref at 30, 100, 140 and 190 uA and vctrl at vdd/3, vmid and 2vdd/3 at every
       corner, rows pump_up_current, pump_dn_current and pump_dummy (note cp-dummy-excursion).
   * - R18
     - At ff_cold code 0 runs 3 to 8% above 600 MHz, so a rule raising cal_fail when the target
       lies below the bottom code would refuse a lockable N = 6.
     - Blocks the specification
     - At code 0 or 63 the loop is released all the same, and cal_fail is raised only if it then
       sits outside the window (vlo at code 0, vhi at code 63).
     - Logic bench cases below_code_0 and cal_impossible; model bench cold start in every mode at
       every corner.

4 Review of the landed design
=============================

A third review read the specification, the plan and the project as built, ran ac decks of the vctrl
node at ff_cold on the netlists of a clean CI run, and recomputed the loop with the project's linear
model. The table gives its findings with the fix and the cover. A finding marked open belongs to a
later step of the plan, named by its section of the architecture document.

.. list-table:: Findings of the review of the landed design
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - At ff_cold, code 16, icp 3 and vctrl 0.631 V the vctrl node carries 438 fF at 1 MHz beyond
       donar_lpf's C2, 316 fF of it the gates of the pump's dummy buffer, and -10.4 uS at 20 MHz.
       With the model fitted to the whole node the least margin at ff_cold is 48.0 deg, against
       51.0 deg from the filter alone (note loop-margin-node).
     - Blocks the specification
     - The model's R, C1, C2 and g2 are fitted to ac runs of the whole node over the tracker
       window; the buffer's vctrl pair narrowed to 8 by 1 and 16 by 1 um (69 fF on the node).
     - Model bench rows node_c2 (model C2 within 10% of the node's at the least-margin lock point)
       and phase_margin_corners at every corner; tests of the node fit in tests/test_fit.py and of
       the conductance in tests/test_linear.py.
   * - R20
     - The vco bench, the osc bench and the spur bench fed the oscillator and buffers from ideal
       20 uA sources and vmid from an ideal source, so their rows did not see donar_bias.
     - Costs a row's truth
     - Each of them takes its currents and vmid from donar_bias with the real loads on its other
       outputs (note bench-bias-loads).
     - vco, osc and spur benches at every corner, rows range_low, range_high, band_overlap,
       osc_settle, kvco_flat_low, kvco_flat_high, osc_range_high and reference_spur.
   * - R21
     - The vco, osc, spur and jitter benches loaded the divider clock with a 1 by 2 um inverter,
       3 um of gate against donar_div's 10.44 um.
     - Costs margin
     - One helper gives the divider's clock input (its TSPC gates and 4 fF of clk wire) to
       every bench that drives the divider clock (note bench-bias-loads).
     - Those benches at every corner; tests/test_loads.py.
   * - R22
     - The transistor loop takes hold and en from sources, so the handover of the hold switches
       never runs on transistors.
     - Costs a row's truth
     - hold and en of the loop bench come from donar_ctrl: the bias starts on the logic's en, the
       hold switches tie vctrl and C1 to vmid until they open with div_rst and pfd_clr on one
       reference edge, and the model's comparison run starts from the transistors' vctrl at that
       release with the same step of about 1 ns (model.release_step; notes loop-hold-handover and
       loop-single-run). The handover showed a kick of vmid at the release, later finding L13.
     - Loop bench at every corner (rows lock_typical, lock_corners, power, model_settling,
       model_overshoot, lock_drift): signoff sim loop at each corner and the clean-clone run at
       295d331, which gave the same figures.
   * - R28
     - A run of the transistor loop through a band search driven by its logic stopped with
       "Timestep too small" in four of five tries, in the search after a change to N = 6.
     - Blocks a run
     - The stops were slivers of a step in front of breakpoints that the summed time reached a
       rounding short: the logic's outputs 360 ps (18 steps of 20 ps) after the point that saw an
       edge, and the reference's corners 151 ps apart. The logic's input delay is 13 ps and the
       reference edges 151.3183 ps, written to 10 digits (note loop-search-timestep).
     - ``make search`` at tt, ss_hot and ff_cold (note loop-search-timestep);
       tests/test_bridge_lattice.py, which shows slivers with the former values and none with these;
       completed at all three corners at 295d331.

5 Review of the plan beyond the specification
=============================================

The fourth review read section 8 of the architecture document and worked its cases by hand and with
small models. Each finding changed that section.

.. list-table:: Findings of the review of the plan beyond the specification
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A 100 kHz filter on the band current takes 1.6 us to follow a band change, so relock and the
       search fail.
     - Blocks relock and cold start
     - Open: only a constant reference line is filtered, with the code legs steered after it
       (architecture, section 8.2).
     - Model bench relock_ns and cold_lock_ns on the quieter core, when it is built.
   * - R24
     - An I taken from one ring phase keeps the ring's third harmonic (2.1 to 2.4 deg), and the two
       buffers' mismatch alone gives 7.5 to 8.9 ps of sigma.
     - Fails the quadrature row
     - Open: I as a 2:1:1 interpolation of three phases, and a calibration by an I/Q phase
       detector and a trim (architecture, section 8.3).
     - The quadrature rows, listed as not built in signoff/pending.
   * - R25
     - With the total C2 held at 384 fF and R C1 fixed, the margin at ff_cold peaks at 53.0 deg,
       and a longer R C1 slowed relock at ss_hot to 855 and 905 ns.
     - Costs margin
     - No drawn C2 (the node's own 200 fF remain), R 1.35 times (1 by 40 um) and C1 five slices
       for seven, R C1 held within 4%: 60.0, 63.4 and 55.3 deg at tt, ss_hot and ff_cold, 50.8 deg
       at ss_rc_low, relock 755 ns at worst (note loop-margin-node).
     - Model bench rows phase_margin_corners, relock_held, bandwidth_high; make crossings with the
       model at ss_rc_low and ff_rc_high.
   * - R26
     - A doubled core and the quadrature pair's buffers put the power at 10.42 mW before the
       interpolators.
     - Fails the power row
     - Open: the core gets quieter by its tail path, not by current, and the budget of 8.7 mW
       holds with the pair on (architecture, sections 8.2 and 8.3).
     - Loop bench power row with the pair on, when it is built.
   * - R27
     - Clean CI runs took 200 to 246 CPU minutes by the review's count (160 and 180 in the runs at
       aefc516 and 6267383), close to or over the budget before anything is added.
     - Costs run time
     - The decks with XSPICE devices (loop, model and logic benches, the search run) set xtrtol=7
       (note xtrtol); the loop bench drops its open-loop presets. The pair's 1.0 GHz-only run in CI
       comes with the pair (architecture, section 8.3).
     - README section 3.4 and notes xtrtol and ci-cpu: the clean-clone run at 3b86fd4 took 190 CPU
       minutes on 8 cores and the one at fc18aa1 205, so the budget stays open; the two-core run was
       not repeated.

6 Review of the loop with its logic
===================================

A fifth review read the transistor loop as the logic releases it and reran the pump, the bias and
the filter at the release and at the hold. Its findings are given below.

.. list-table:: Findings of the review of the loop with its logic
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - At every release the pump's hold buffer tail switches off and MBN1 couples the step into
       vmid, which had 85.5 kOhm of ladder behind it: +120 to +155 mV, an excursion of 3.79, 5.12
       and 2.90 V ns over 100 ns at tt, ss_hot and ff_cold (loop bench at 1dc15f3, the design
       of d76cad3 with the row added), and model_overshoot and model_settling missed.
     - Costs two met rows and the truth of the relock rows
     - vmid is driven by a two-stage unity-gain buffer in donar_bias (21.6 Ohm at 1 MHz), fed by
       a six-segment divider of its own so that donar_vmon's kicks on the window references do
       not reach it; 109 uA (0.197 mW) at tt (note bias-vmid-buffer). The model is released as
       far from its own lock point as the transistors were (note loop-release-agreement).
     - Loop bench row vmid_release_area: 0.042, 0.059 and 0.030 V ns at tt, ss_hot and ff_cold,
       and model_settling met at every corner (`signoff sim loop` at 25838d9, schematic blocks,
       extracted core); model_overshoot met at tt and ss_hot and still open at ff_cold (27.3%,
       pending, note loop-release-agreement); the vmid_hold bench of benches/vmid.toml; the
       model's worst relock pair of each corner on transistors, 487.5, 647.5 and 497.5 ns against
       the model's 585, 665 and 525 ns (relock bench of ``make search``, note loop-relock-pair).
   * - R30
     - With vctrl and C1 at 0.6 or 1.2 V when hold rises, vmid droops by about 0.22 V and C1 is
       still 5.36 mV (tt) and 19.26 mV (ss_hot) from the settled vmid at the release; the pump
       bench fed vmid from an ideal source and could not see it.
     - Costs a met row's truth (hold_c1, hold_vctrl)
     - The pump bench's hold cases are fed by donar_bias with the oscillator's vmid and vctrl
       pins as loads, start at 0.6, 1.2 and 0 V, and judge vctrl and C1 at the logic's release
       against the settled vmid (note pump-hold-real-vmid); the vmid buffer of R29 holds vmid.
     - Pump bench rows hold_vctrl and hold_c1 at every corner (1.51 and 1.52 mV at ss_hot with the
       buffer, `signoff sim pump` at the three corners).

7 Later findings
================

Simulation found the following faults, which no review had reported. Each has its note.

.. list-table:: Later findings
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Random jitter estimated at 30 ps at every corner, two thirds of it from the bias current and
       most of the rest from the band DAC and tail mirror.
     - Blocks the specification
     - A 40 kHz low-pass on the DAC gate line with a start-up bypass, cascoded steering DAC legs of
       twice the length, and a quieter tail mirror (note jitter-reference-noise).
     - Model bench jitter_ps at every corner; vco bench osc_settle for the start-up bypass.
   * - L2
     - Duty cycle of 55.5% at ss_hot in one mismatch sample, from the buffer's slicer pair, its
       mirror and its small inverters.
     - Costs a row
     - Those devices widened and the buffer tail raised to 75 uA (note duty-buffer-mismatch).
     - duty bench, row duty_cycle, 10 samples at every corner.
   * - L3
     - Trapezoidal integration stopped in the ss_hot loop with a time step of 2.5e-23 s at a
       corner of the reference source.
     - Costs a run
     - The source edges were moved off the lattice of time steps (151 ps, then 151.3183 ps when
       151 ps met a lattice in the bias wait; notes loop-timestep, loop-search-timestep), and the
       loop bench returned to trap.
     - loop bench at every corner, rows lock_corners and lock_drift.
   * - L4
     - On aligned edges the pump left a net down charge of 5 fC per comparison at ss_hot, so the
       loop locked with fb 29 ps late, and the model's relock at ss_hot took 885 ns against 800 ns
       because little of the 50 ps lock window was left.
     - Costs a row
     - Each steering pair is driven through skewed inverters, so that the pair makes before it
       breaks and the steering nodes keep their charge (note cp-aligned-charge). The model's fit
       of the detector runs with a 5 ps step.
     - pump bench, row pump_aligned_charge (within 2 fC, detector driving the pump) at every
       corner; model bench relock_ns at every corner (635, 755 and 735 ns at tt, ss_hot and
       ff_cold after the repair, `signoff sim` runs of the model bench, model); loop bench
       lock_error_ps.
   * - L5
     - With the V2I resistor at a quarter (planted fault v2i_resistor) the model's band fit
       found fewer than 10 points under 1.2 GHz at tt and ff_cold and stopped, so the fault gave
       no bandwidth there and was not counted as caught.
     - Costs a row
     - A band law with too few points under 1.2 GHz takes that many of the lowest points of its
       table (note fault-v2i-fit-points).
     - tests test_a_fast_ring_is_fitted_from_its_lowest_points and
       test_other_temperature_fit_of_a_fast_ring_takes_its_lowest_points; the faults check of the
       whole CI run.
   * - L6
     - Magic extracts each finger of the drawn core as a device of its own (454 against 99
       transistors), and the vco bench's band sweep took 13 minutes at tt where the schematic's whole
       bench took 4.4.
     - Costs run time
     - Parallel fingers are merged into one device with nf and the summed width and areas, and
       shorted dummies left out, before the benches of signoff/donar.toml simulate the core
       (note osc-extracted-fingers).
     - tests/test_extracted.py; the sign-off's own check that the merged netlist matches the
       schematic and holds Magic's capacitance.
   * - L7
     - On the drawn core the start-up delay's early and late tracks ran beside ibias and the DAC
       gate line, and their swing at the bypass release left vdac 0.86 mV low, so the frequency
       left its 0.5 % band again at 249 ns (osc_settle 239 ns at tt).
     - Costs a row
     - The channel tracks were reordered, three quiet bias tracks between the delay's nets and
       ibias (note osc-settle-extracted).
     - vco bench, row osc_settle at every corner on the extracted core.
   * - L8
     - Faults written into the donar_osc schematic alone fail the layout match once the core is
       drawn, which is not the row that they aim at.
     - Costs a check
     - dac_msb_half and v2i_resistor change the layout script and the schematic alike; the new
       layout_contact fault leaves one via out of the core (note faults-drawn-core).
     - faults check of both configurations in the whole CI run.
   * - L9
     - The first routed donar_ctrl missed setup at the slow corner by 1.16 ns: the kit's adder
       map built a 16-bit ripple adder of about 10 ns, and the band outputs of the fb domain
       were left 1.1 ns by the output delay.
     - Costs a row
     - Adders mapped by ABC instead of the kit's map, and the fb-domain outputs bounded at one
       fb period to the pin (note flow-setup-slow).
     - flow bench, rows logic_setup_slow and logic_setup_fast.
   * - L10
     - At ff, 1.89 V, 125 C and high passives the hold buffer's systematic offset left C1 5.05
       mV from vmid after hold, over the 5 mV row.
     - Costs margin
     - The hold buffer's PMOS mirror (MLP1, MLP2) lengthened to 2 um at twice the width: 4.36
       mV at that crossing (note crossings).
     - pump bench, rows hold_c1 and hold_vctrl at every corner; make crossings.
   * - L11
     - With the drawn core and the logic in the loop, CI took 44.4 minutes on 8 cores, and the
       transistor loop, started last by the sign-off's row order, set the wall time.
     - Costs run time
     - The spur bench's oscillator points and the duty bench's code sweep were shortened, so the
       loop starts sooner (note ci-cpu).
     - README, run time of the clean-clone CI runs on 8 and on 2 cores.
   * - L12
     - The routed logic drew 4.44 mW at tt with OpenSTA's default activity and 2.66 mW with its
       switching in lock, against the plan's 1.0 mW, almost all of it the clock of registers that
       stay idle in lock.
     - Costs margin
     - A smaller clock tree (clkbuf_4, no dummy loads), and the idle banks of regs, band_search,
       tracker and lock_detect behind five integrated clock gates (sky130_fd_sc_hd__dlclkp_1):
       0.565 mW in lock (note logic-power).
     - flow bench, power_lock_mw from the routed netlist simulated in lock; logic bench and the
       transistor loop with the gated logic.

   * - L13
     - With hold from donar_ctrl, the release kicks vmid from 0.900 to 1.035 V for about 60 ns
       (donar_cp's vmid buffer tail switching off), so the oscillator runs slow for the first
       cycles: the transistor loop overshoots 24.8% at tt against the model's 14.2%.
     - Costs two rows (model_overshoot, model_settling at ff_cold)
     - The same case as finding R29, mended there (notes bias-vmid-buffer and
       loop-release-agreement).
     - As R29.
   * - L14
     - donar_pll kept fb internal, so a top joining it to donar_ctrl by ports left fb_clk open.
     - Blocks the specification
     - fb is a port of both tops (note pll-fb-port).
     - tests/test_pll_ports.py.
