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
that covers it. "Not built yet" marks a fix whose part comes with the logic, the model or the layout.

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
     - Not built yet (logic bench and model cold start). The divider's rst and the detector's clr
       exist and are tested (R5).
   * - R2
     - Count-based lock and loss-of-lock assert lock on a loop slipping cycles 1 to 2% off.
     - Blocks the specification
     - Lock from perr held clear for 32 cycles; lol from perr, vmon after a band step and the
       watchdog.
     - perr is latched per comparison in donar_pfd (pfd bench). Lock logic not built yet.
   * - R3
     - The count resolution is coarser than the band step, and a 64-cycle window breaks the 3 us
       cold start.
     - Blocks the specification
     - As R1.
     - Not built yet (model cold_start_lock row).
   * - R4
     - With C1 = 24 pF, relock takes 0.84 to 0.98 us against 0.8 us.
     - Blocks the specification
     - C1 = 16 pF, C2 = 0.6 pF, a 6-bit DAC with a 20 MHz step and a divider restart at release.
     - donar_lpf carries the values; the relock row comes with the model (not built yet).
   * - R5
     - The released divider phase was random, and settling from 5 to 9.5 ns of phase alone took up
       to 1.08 us.
     - Blocks the specification
     - donar_div has a rst port; fb's first edge follows the Nth clock edge after release.
     - div bench, restart_errors at every corner.
   * - R6
     - The relock budget had no time constant behind its 0.45 us.
     - Blocks the specification
     - As R4, with relock taken from the model.
     - Not built yet (model relock row).
   * - R7
     - Holding vctrl alone leaves 92% of C1's offset, so release starts 37 MHz off.
     - Blocks the specification
     - donar_lpf brings out c1, and hold ties vctrl and c1 to the pump's buffered vmid with
       Ron C1 under 4 ns.
     - pump bench, hold_vctrl_mv and hold_c1_mv from 0.5 V and 1.3 V starts.
   * - R8
     - vmid from a resistor ladder sags behind R at cold start, so the MSB is decided 40 to 100 MHz
       slow.
     - Costs a row
     - Hold drives from the pump's vmid buffer, and the search waits for hold to settle.
     - pump bench, the same figures from a 0 V start.
   * - R9
     - Codes calibrated at -40 C drift about 50 MHz at 125 C, vctrl rails and lol stays silent.
     - Blocks the specification
     - V2I referenced to vmid, donar_vmon window, tracker stepping the band and every stored code.
     - donar_vmon and its bench are built; tracker and the two-temperature model case are not built
       yet.
   * - R10
     - A stopped reference freezes the flags at locked.
     - Blocks the specification
     - Watchdog clocked by fb_clk; asynchronous reset.
     - Not built yet (logic bench and Icarus reset test).
   * - R11
     - An NMOS V2I gives no current at the bottom of the window at ff_cold.
     - Costs margin
     - V2I referenced to vmid.
     - vco bench, kvco_low_mhz_per_v and kvco_high_mhz_per_v at every corner.
   * - R12
     - The CI budget was set in wall time on 8 cores and overran 2 cores.
     - Costs margin
     - Budget in core-minutes; transistor loop capped at 10 minutes a corner.
     - Every command bench prints cpu_s, and the loop's time at tt is in the README. Still open:
       the loop bench took 961 s at tt in the clean-clone sign-off run, with the machine shared by
       eight benches, against the 10-minute aim. The recorded make target for a 2-core run is not
       built yet.
   * - R13
     - Halving a low DAC bit passes the overlap row, and f_high(k) - f_low(k+1) passes a fold-back.
     - Costs a row
     - Overlap is the intersection of adjacent ranges over a span, negative for a gap or fold-back;
       the planted fault halves the MSB.
     - Unit test on a folded band table, and the planted fault dac_msb_half, which must fail the
       band_overlap row at every corner.
   * - R14
     - The jitter budget holds only with a stated oscillator noise target.
     - Costs margin
     - -94 dBc/Hz at 1 MHz, flicker corner under 2 MHz, in the budget table.
     - Not built yet (model jitter row).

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
     - Not built yet (tracker and model case), listed in pending.
   * - S2
     - A stored code made stale by heating leaves the loop unable to lock, with no exit.
     - Blocks the specification
     - A lock-wait timeout, or lol with the reference running, clears the mode's valid bit and
       searches again.
     - Not built yet (logic bench stale-code case), listed in pending.
   * - S3
     - Relock from codes in service may start 60 MHz off, while the row runs from fresh codes.
     - Costs a row
     - A tracking window of about one band step, and a relock run from codes calibrated at the other
       temperature extreme.
     - Not built yet (model relock case), listed in pending.
   * - S4
     - No figure measures the bias start-up from en, so a slow start at slow and cold corrupts the
       search.
     - Costs a row
     - The bias bench measures settling from en with real loads.
     - bias bench, settle_ns at every corner (bias_settle row). One run at ss, 1.71 V and -40 C
       outside CI settled in 70 ns. The model's bias wait is not built yet.
   * - S5
     - Kvco may double inside the window, so bandwidth can pass at the lock point and exceed 10 MHz
       after drift.
     - Costs a row
     - Icp R Kvco held within 1.6 times over the tracker window; bandwidth taken at 0.6, 0.9 and
       1.2 V.
     - vco bench prints Kvco at both ends, with rows on their ratio to mid window. Still open: Kvco
       at mid window measures 122 MHz/V at ss_hot and 333 MHz/V at ff_cold (schematic), a spread
       of 2.7 times across corners before the pump and resistor spreads. The model bandwidth case
       is not built yet and stands in the pending list.
   * - S6
     - perr as a short pulse is never sampled by the reference-clocked lock detector.
     - Blocks the specification (the flags)
     - donar_pfd latches perr per comparison and holds it past the next reference edge.
     - pfd bench, perr_errors with fb early and late.
