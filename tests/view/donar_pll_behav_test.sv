// =============================================================================
// donar_pll_behav_test.sv  self-checking testbench of the behavioural view
// =============================================================================

`timescale 1ps / 1fs

module donar_pll_behav_test;

  localparam real REF_PERIOD   = 10000.0;
  localparam real WINDOW       = 50.0;
  localparam int  HOLD_CYCLES  = 16;
  localparam real COLD_LIMIT   = 3.0e6;
  localparam real RELOCK_LIMIT = 800.0e3;
  localparam real FREQ_LIMIT   = 0.1;
  localparam real MEASURE      = 500.0e3;
  localparam int  MAX_EDGES    = 20000;
  localparam int  STEP_CYCLES  = 80;
  localparam real STEP         = 250.0;
  localparam real TIME_LIMIT   = 150.0e6;

  logic       ref_in = 1'b0, rst_n = 1'b1, enable = 1'b0, we = 1'b0;
  logic [3:0] mode = 4'd10, addr = 4'h2;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic       clk_out, lock, lol, cal_fail;

  logic   ref_running = 1'b1;
  logic   watching = 1'b0;
  integer unknown = 0, checks = 0, failures = 0;

  real ref_rises[0:MAX_EDGES-1];
  real fb_rises[0:MAX_EDGES-1];
  int  ref_count = 0, fb_count = 0;

  real cold_worst = 0.0, relock_worst = 0.0, freq_worst = 0.0;
  int  relock_worst_from = 0, relock_worst_to = 0;

  // every ordered pair of modes once, from N = 9 back to it
  int  walk[0:20] = '{9, 6, 7, 6, 8, 6, 9, 7, 8, 7, 9, 8, 9, 10, 6, 10, 7, 10, 8, 10, 9};

  donar_pll_behav dut (.*);

  // ---------------------------------------------------------------------------
  // Reference and edge records
  // ---------------------------------------------------------------------------

  // A shift moves the next rise early and every later edge with it.
  real ref_shift = 0.0;

  always begin
    if (ref_running) begin
      #(REF_PERIOD / 2 - ref_shift) ref_in = 1'b1;
      ref_shift = 0.0;
      #(REF_PERIOD / 2) ref_in = 1'b0;
    end else
      @(ref_running);
  end

  always @(posedge ref_in) if (ref_count < MAX_EDGES) ref_rises[ref_count++] = $realtime;
  always @(posedge dut.fb) if (fb_count < MAX_EDGES) fb_rises[fb_count++] = $realtime;

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  // Each output is tested on its own, because Icarus 13 reported a
  // concatenation of known nets as unknown.
  task automatic sample_outputs();
    if (watching && ($isunknown(clk_out) || $isunknown(rdata) || $isunknown(lock) || $isunknown(lol)
                     || $isunknown(cal_fail)))
      unknown++;
  endtask

  always @(clk_out or rdata or lock or lol or cal_fail) #0 sample_outputs();
  always @(ref_in) sample_outputs();

  // ---------------------------------------------------------------------------
  // Reporting
  // ---------------------------------------------------------------------------

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    if (ok) $display("PASS %s: %s", name, detail);
    else    $display("FAIL %s: %s", name, detail);
  endtask

  function automatic string ns(input real time_ps);
    if (time_ps < 0.0) return "none";
    return $sformatf("%0.1f ns", time_ps / 1000.0);
  endfunction

  // ---------------------------------------------------------------------------
  // Measurements
  // ---------------------------------------------------------------------------

  // fb minus reference at one reference rise, from the nearest fb rise
  // within half a period, or a whole period where there is none.
  function automatic real phase_error(input int index);
    real error, best;
    best = REF_PERIOD;
    for (int j = fb_count - 1; j >= 0 && fb_rises[j] >= ref_rises[index] - REF_PERIOD / 2; j--) begin
      error = fb_rises[j] - ref_rises[index];
      if (error <= REF_PERIOD / 2 && (error < 0 ? -error : error) < (best < 0 ? -best : best)) best = error;
    end
    return best;
  endfunction

  // The reference rise that completes the first run of HOLD_CYCLES rises with
  // an fb rise within WINDOW, from start on, or -1.
  function automatic real settled(input real start);
    int  run, k;
    real error, best;
    run = 0;
    k = 0;
    for (int i = 0; i < ref_count; i++) begin
      if (ref_rises[i] < start) continue;
      while (k < fb_count && fb_rises[k] < ref_rises[i] - REF_PERIOD / 2) k++;
      best = REF_PERIOD;
      for (int j = k; j < fb_count && fb_rises[j] <= ref_rises[i] + REF_PERIOD / 2; j++) begin
        error = fb_rises[j] - ref_rises[i];
        if (error < 0.0) error = -error;
        if (error < best) best = error;
      end
      run = best <= WINDOW ? run + 1 : 0;
      if (run == HOLD_CYCLES) return ref_rises[i];
    end
    return -1.0;
  endfunction

  // Mean frequency of clk_out over a span, from its first to its last rise.
  task automatic measure_clock(input real span, output real hz);
    real first, last;
    int  rises;
    rises = 0;
    first = 0.0;
    last  = 0.0;
    fork
      begin
        forever begin
          @(posedge clk_out);
          if (rises == 0) first = $realtime;
          last = $realtime;
          rises++;
        end
      end
      #(span);
    join_any
    disable fork;
    hz = rises > 1 ? (rises - 1) / ((last - first) * 1.0e-12) : 0.0;
  endtask

  task automatic check_clock(input string name, input int ratio);
    real hz, error;
    measure_clock(MEASURE, hz);
    error = 100.0 * (hz / (ratio * 1.0e12 / REF_PERIOD) - 1.0);
    if ((error < 0 ? -error : error) > freq_worst) freq_worst = error < 0 ? -error : error;
    check({name, ".clk_out"}, (error < 0 ? -error : error) <= FREQ_LIMIT,
          $sformatf("%0.4f MHz at N = %0d, error %0.5f %%", hz / 1.0e6, ratio, error));
  endtask

  task automatic wait_lock(input real limit, output real found);
    found = -1.0;
    fork
      begin
        wait (lock === 1'b1);
        found = $realtime;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // A new mode clears lock two or three reference edges after it is set.
  task automatic change_mode(input int ratio, output real changed);
    mode = 4'(ratio);
    changed = $realtime;
    fork
      wait (lock === 1'b0);
      #(100000);
    join_any
    disable fork;
  endtask

  // A register read: addr is set after a reference fall, and rdata holds the
  // register after the next rise and the view's output delay.
  task automatic read(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_in);
    addr = address;
    @(posedge ref_in);
    @(posedge ref_in);
    #1000;
    value = rdata;
    addr = 4'h2;
  endtask

  // The code of a search is the nearest, or no further than one oscillator
  // period in a race of 16 reference edges from it.
  function automatic bit acceptable(input int code, input int ratio);
    real target, best, error;
    target = ratio * 1.0e12 / REF_PERIOD;
    best = 1.0e12;
    for (int c = 0; c < 64; c++) begin
      error = dut.band_hz(c) - target;
      if (error < 0) error = -error;
      if (error < best) best = error;
    end
    error = dut.band_hz(code) - target;
    if (error < 0) error = -error;
    return error <= best + target / (16.0 * ratio);
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  task automatic reset_pulse(input real length, output real released);
    rst_n = 1'b0;
    #(length);
    rst_n = 1'b1;
    released = $realtime;
  endtask

  task automatic cold_start(input string name, input int ratio, input real released);
    real found, done, elapsed;
    logic [7:0] value;
    wait_lock(COLD_LIMIT + 1.0e6, found);
    check({name, ".lock"}, found >= 0.0, $sformatf("lock at %s", ns(found < 0.0 ? -1.0 : found - released)));
    if (found >= 0.0) check_clock(name, ratio);
    done = settled(released);
    elapsed = done < 0.0 ? -1.0 : done - released;
    if (elapsed > cold_worst) cold_worst = elapsed;
    check({name, ".settling"}, done >= 0.0 && elapsed <= COLD_LIMIT,
          $sformatf("%s to %0d cycles within %0.0f ps, limit %s", ns(elapsed), HOLD_CYCLES, WINDOW,
                    ns(COLD_LIMIT)));
    if (found < 0.0) return;
    read(4'(ratio), value);
    check({name, ".stored_code"}, value[7] === 1'b1 && acceptable(value[5:0], ratio),
          $sformatf("BAND%0d reads 0x%02h, code %0d at %0.2f MHz", ratio, value, value[5:0],
                    dut.band_hz(value[5:0]) / 1.0e6));
    check({name, ".flags"}, lock === 1'b1 && lol === 1'b0 && cal_fail === 1'b0,
          $sformatf("lock %b, lol %b, cal_fail %b", lock, lol, cal_fail));
  endtask

  // A relock releases the loop once from the stored code, so div_rst falls
  // once. A search would release the divider once a window.
  task automatic relock(input int from, input int to);
    string name;
    real   changed, found, done, elapsed;
    int    releases;
    logic [7:0] stored;
    name = $sformatf("relock_%0d_to_%0d", from, to);
    read(4'(to), stored);
    #(1234.5);
    releases = 0;
    fork
      begin
        change_mode(to, changed);
        wait_lock(2.0e6, found);
      end
      forever @(negedge dut.div_rst) releases++;
    join_any
    disable fork;
    if (found >= 0.0) check_clock(name, to);
    done = settled(changed);
    elapsed = done < 0.0 ? -1.0 : done - changed;
    if (elapsed > relock_worst) begin
      relock_worst = elapsed;
      relock_worst_from = from;
      relock_worst_to = to;
    end
    check({name, ".settling"}, done >= 0.0 && elapsed <= RELOCK_LIMIT && found >= 0.0,
          $sformatf("%s, lock at %s, limit %s", ns(elapsed), ns(found < 0.0 ? -1.0 : found - changed),
                    ns(RELOCK_LIMIT)));
    check({name, ".stored_code"}, stored[7] === 1'b1 && releases == 1 && dut.band == stored[5:0],
          $sformatf("band %0d, stored 0x%02h, %0d divider releases", dut.band, stored, releases));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    real released, found, stopped, flagged, dropped, resumed;
    logic [7:0] value;

    // oscillator law against the generated table
    begin
      real worst_f, worst_k, kvco;
      worst_f = 0.0;
      worst_k = 0.0;
      for (int c = 0; c < 64; c++) begin
        kvco = (dut.law_hz(c, dut.FIT_VMID + 1.0e-4) - dut.law_hz(c, dut.FIT_VMID - 1.0e-4)) / 2.0e-4;
        worst_f = $max(worst_f, $abs(dut.law_hz(c, dut.FIT_VMID) / dut.band_hz(c) - 1.0));
        worst_k = $max(worst_k, $abs(kvco / dut.band_kvco(c) - 1.0));
      end
      check("law.table", worst_f < 1.0e-6 && worst_k < 1.0e-4,
            $sformatf("law against the table at vmid, frequency %0.2e, Kvco %0.2e (fit at %s)",
                      worst_f, worst_k, dut.FIT_CORNER));
    end

    // reset with the reference running, enable low
    #1000;
    rst_n = 1'b0;
    #2000 watching = 1'b1;
    #20000 rst_n = 1'b1;
    released = $realtime;
    #500000;
    begin
      int edges;
      edges = 0;
      fork
        forever @(clk_out) edges++;
        #(500000);
      join_any
      disable fork;
      check("off.clk_out_low", edges == 0 && clk_out === 1'b0,
            $sformatf("%0d clk_out edges over 500 ns with enable low, level %b", edges, clk_out));
    end
    begin
      logic [7:0] expected[0:15];
      int wrong;
      expected = '{8'h04, 8'h0A, 8'h10, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00,
                   8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00};
      wrong = 0;
      for (int a = 0; a < 16; a++) begin
        read(4'(a), value);
        if (value !== expected[a]) wrong++;
      end
      check("off.registers", wrong == 0, $sformatf("%0d of 16 addresses differ from their reset values",
                                                   wrong));
    end

    // cold start in each mode
    for (int ratio = 6; ratio <= 10; ratio++) begin
      mode = 4'(ratio);
      enable = 1'b1;
      #(3456.7);
      reset_pulse(50000.0, released);
      cold_start($sformatf("cold_%0d", ratio), ratio, released);
    end

    // modes 6 to 9 searched from N = 10, then every ordered pair from stored codes
    for (int ratio = 6; ratio <= 9; ratio++) begin
      #(2345.6);
      change_mode(ratio, released);
      cold_start($sformatf("first_%0d", ratio), ratio, released);
    end
    for (int k = 1; k < 21; k++) relock(walk[k - 1], walk[k]);

    // reference stopped in lock, N = 9
    read(4'd9, value);
    #(4321.0);
    wait (ref_in === 1'b0);
    ref_running = 1'b0;
    stopped = ref_rises[ref_count - 1];
    flagged = -1.0;
    dropped = -1.0;
    fork
      begin
        wait (lol === 1'b1);
        flagged = $realtime;
      end
      begin
        wait (lock === 1'b0);
        dropped = $realtime;
      end
    join_none
    #(400000);
    disable fork;
    check("reference_stop.lol", flagged >= 0.0 && dropped >= 0.0 && flagged - stopped <= 100.0e3,
          $sformatf("lol %s and lock low %s after the last reference rise", ns(flagged - stopped),
                    ns(dropped - stopped)));
    ref_running = 1'b1;
    resumed = $realtime;
    wait_lock(2.0e6, found);
    check("reference_stop.relock", found >= 0.0 && lol === 1'b0 && dut.band == value[5:0],
          $sformatf("lock %s after the reference returns, lol %b, band %0d", ns(found - resumed), lol,
                    dut.band));
    if (found >= 0.0) check_clock("reference_stop", 9);

    // reference 250 ps early in lock, N = 9
    #(3210.0);
    @(posedge ref_in);
    #1000;
    $display("step_point = %0d %0d %0.6f", 9, dut.band, dut.vctrl);
    begin
      int first;
      string errors;
      int drops;
      first = ref_count;
      ref_shift = STEP;
      drops = 0;
      fork
        repeat (STEP_CYCLES + 2) @(posedge ref_in);
        forever @(negedge lock or posedge lol) drops++;
      join_any
      disable fork;
      #(REF_PERIOD / 2);
      check("step.lock_held", drops == 0 && lock === 1'b1, $sformatf("%0d drops of lock or rises of lol", drops));
      errors = "";
      for (int i = first; i < first + STEP_CYCLES; i++)
        errors = {errors, $sformatf(" %0.2f", phase_error(i))};
      $display("step_error_ps =%s", errors);
      check("step.first_error", phase_error(first) > 0.9 * STEP && phase_error(first) < 1.1 * STEP,
            $sformatf("%0.1f ps at the first early rise", phase_error(first)));
    end

    // reset in lock
    #(7777.7);
    rst_n = 1'b0;
    #(1000);
    check("reset_in_lock.outputs", lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0 && clk_out === 1'b0,
          $sformatf("lock %b, lol %b, cal_fail %b, clk_out %b 1 ns after reset", lock, lol, cal_fail,
                    clk_out));
    #(36300);
    rst_n = 1'b1;
    released = $realtime;
    cold_start("reset_in_lock", 9, released);

    // reset in the search
    mode = 4'd7;
    #(3333.3);
    reset_pulse(40000.0, released);
    #(700000);
    read(4'h2, value);
    check("reset_in_search.searching", value[5] === 1'b1, $sformatf("STATUS 0x%02h before the reset", value));
    #(1234.5);
    rst_n = 1'b0;
    #(1000);
    check("reset_in_search.outputs", lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0 && clk_out === 1'b0,
          $sformatf("lock %b, lol %b, cal_fail %b, clk_out %b 1 ns after reset", lock, lol, cal_fail,
                    clk_out));
    #(29000);
    rst_n = 1'b1;
    released = $realtime;
    cold_start("reset_in_search", 7, released);

    // summary
    check("unknown_outputs", unknown == 0, $sformatf("%0d samples with X or Z after the first reset", unknown));
    finish();
  end

  // A case that hangs ends the run as a failure.
  initial begin
    #(TIME_LIMIT);
    check("time_limit", 1'b0, $sformatf("the sequence was still running at %s", ns(TIME_LIMIT)));
    finish();
  end

  task automatic finish();
    $display("figure cold_start_worst_ns = %0.1f", cold_worst / 1000.0);
    $display("figure relock_worst_ns = %0.1f (%0d to %0d)", relock_worst / 1000.0, relock_worst_from,
             relock_worst_to);
    $display("figure clk_out_error_worst_pct = %0.5f", freq_worst);
    $display("figure simulated_us = %0.1f", $realtime / 1.0e6);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "donar_pll_behav_test: %0d of %0d checks failed", failures, checks);
    $finish;
  endtask

endmodule
