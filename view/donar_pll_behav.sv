// =============================================================================
// donar_pll_behav.sv  behavioural view of the DONAR IP
// =============================================================================

`timescale 1ps / 1fs

module donar_pll_behav #(
  parameter real LOGIC_DELAY = 350.0,
  parameter real MAX_STEP    = 1000.0
) (
  input  logic       ref_in,
  output logic       clk_out,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] mode,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  `include "donar_band_table.svh"

  // ---------------------------------------------------------------------------
  // Control logic
  // ---------------------------------------------------------------------------

  logic       fb = 1'b0, perr = 1'b0, vlo = 1'b0, vhi = 1'b0;
  logic [7:0] rdata_q;
  logic [5:0] band_q, band;
  logic [3:0] p_q, p;
  logic [2:0] icp_q, icp;
  logic       div_rst_q, pfd_clr_q, hold_q, en_q, lock_q, lol_q, cal_fail_q;
  logic       div_rst, pfd_clr, hold, en;

  donar_ctrl u_ctrl (
    .ref_clk  (ref_in),
    .fb_clk   (fb),
    .rst_n    (rst_n),
    .enable   (enable),
    .mode     (mode),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata_q),
    .perr     (perr),
    .vlo      (vlo),
    .vhi      (vhi),
    .band     (band_q),
    .p        (p_q),
    .icp      (icp_q),
    .div_rst  (div_rst_q),
    .pfd_clr  (pfd_clr_q),
    .hold     (hold_q),
    .en       (en_q),
    .lock     (lock_q),
    .lol      (lol_q),
    .cal_fail (cal_fail_q)
  );

  // The logic's outputs change a clock-to-output delay after the reference
  // edge, as in the co-simulated loop. Without it the detector would see the
  // releasing edge itself.
  always @(rdata_q)    rdata    <= #(LOGIC_DELAY) rdata_q;
  always @(band_q)     band     <= #(LOGIC_DELAY) band_q;
  always @(p_q)        p        <= #(LOGIC_DELAY) p_q;
  always @(icp_q)      icp      <= #(LOGIC_DELAY) icp_q;
  always @(div_rst_q)  div_rst  <= #(LOGIC_DELAY) div_rst_q;
  always @(pfd_clr_q)  pfd_clr  <= #(LOGIC_DELAY) pfd_clr_q;
  always @(hold_q)     hold     <= #(LOGIC_DELAY) hold_q;
  always @(en_q)       en       <= #(LOGIC_DELAY) en_q;
  always @(lock_q)     lock     <= #(LOGIC_DELAY) lock_q;
  always @(lol_q)      lol      <= #(LOGIC_DELAY) lol_q;
  always @(cal_fail_q) cal_fail <= #(LOGIC_DELAY) cal_fail_q;

  // ---------------------------------------------------------------------------
  // Oscillator law
  // ---------------------------------------------------------------------------

  function automatic real tail_current(input int code, input real volts);
    real dv;
    dv = volts - FIT_VMID;
    return FIT_I_BASE + code * FIT_I_LSB + code * code * FIT_I_BOW + FIT_GM * dv + FIT_GM2 * dv * dv;
  endfunction

  function automatic real current_hz(input real current);
    real bend;
    bend = $ln((current > 1.0e-7 ? current : 1.0e-7) / FIT_I_UNIT);
    return FIT_F_UNIT * $exp((FIT_ALPHA + FIT_KAPPA * bend) * bend);
  endfunction

  function automatic real law_hz(input int code, input real volts);
    return current_hz(tail_current(code, volts));
  endfunction

  // ---------------------------------------------------------------------------
  // Filter state
  // ---------------------------------------------------------------------------

  real vctrl = FIT_VMID, vc1 = FIT_VMID, pump = 0.0, state_time = 0.0;
  real en_time = 0.0;

  // The pump current is constant between detector events, so R, C1 and C2
  // are stepped by their exact solution: the charge on C1 + C2 and the
  // difference across R, which relaxes with R C1 C2 / (C1 + C2).
  task automatic advance();
    real dt, total, tau, mean, diff, settled;
    dt = ($realtime - state_time) * 1.0e-12;
    state_time = $realtime;
    if (hold !== 1'b0) begin
      vctrl = FIT_VMID;
      vc1   = FIT_VMID;
    end else if (dt > 0.0) begin
      total   = FIT_C1 + FIT_C2;
      tau     = FIT_R * FIT_C1 * FIT_C2 / total;
      mean    = (FIT_C1 * vc1 + FIT_C2 * vctrl + pump * dt) / total;
      settled = pump * FIT_R * FIT_C1 / total;
      diff    = settled + (vctrl - vc1 - settled) * $exp(-dt / tau);
      vctrl   = mean + diff * FIT_C1 / total;
      vc1     = mean - diff * FIT_C2 / total;
      if (vctrl < 0.0)     vctrl = 0.0;
      if (vctrl > FIT_VDD) vctrl = FIT_VDD;
    end
    vlo = vctrl < FIT_V_LOW;
    vhi = vctrl > FIT_V_HIGH;
  endtask

  // The bias, and with it the tail current, rises with the fit's time
  // constant from en.
  function automatic real bias_share();
    if (en !== 1'b1)
      return 0.0;
    return 1.0 - $exp(-($realtime - en_time) * 1.0e-12 / FIT_TAU_BIAS);
  endfunction

  function automatic real oscillator_hz();
    real hz;
    hz = current_hz(tail_current(band, vctrl) * bias_share());
    return hz > 10.0e6 ? hz : 10.0e6;
  endfunction

  // ---------------------------------------------------------------------------
  // Oscillator
  // ---------------------------------------------------------------------------

  logic osc = 1'b0;
  real  share = 0.0;

  // One step runs to the next half cycle, or MAX_STEP at a slow start, so
  // that the frequency follows the bias and vctrl.
  always begin : oscillator
    real hz, step;
    if (en !== 1'b1) begin
      osc   = 1'b0;
      share = 0.0;
      @(en);
      en_time = $realtime;
    end else begin
      advance();
      hz   = oscillator_hz();
      step = (1.0 - share) * 0.5e12 / hz;
      if (step > MAX_STEP) begin
        #(MAX_STEP);
        share += MAX_STEP * 2.0e-12 * hz;
      end else begin
        #(step);
        share = 0.0;
        if (en === 1'b1) osc = !osc;
      end
    end
  end

  assign clk_out = osc & (en === 1'b1);

  // ---------------------------------------------------------------------------
  // Divider
  // ---------------------------------------------------------------------------

  logic [3:0] count = 4'd10;

  always @(posedge osc or posedge div_rst)
    if (div_rst !== 1'b0) begin
      count <= p;
      fb    <= #(FIT_DIV_DELAY * 1.0e12) 1'b0;
    end else if (count <= 4'd1) begin
      count <= p;
      fb    <= #(FIT_DIV_DELAY * 1.0e12) 1'b1;
    end else begin
      count <= count - 4'd1;
      fb    <= #(FIT_DIV_DELAY * 1.0e12) 1'b0;
    end

  // ---------------------------------------------------------------------------
  // Detector and pump
  // ---------------------------------------------------------------------------

  typedef enum logic [1:0] {IDLE, UP, DOWN} pfd_state_t;

  pfd_state_t pfd_state = IDLE;
  real        up_time = 0.0, down_time = 0.0;
  logic       late = 1'b0, early = 1'b0;

  task automatic set_pump();
    real dv, iref;
    advance();
    dv   = vctrl - FIT_VMID;
    iref = FIT_BETA0 * bias_share() * tail_current(band, vctrl);
    if (iref < 0.0) iref = 0.0;
    iref = (12.0 + icp) / 16.0 * iref;
    case (pfd_state)
      UP:      pump =  iref * FIT_UP_GAIN * (1.0 + FIT_UP_SLOPE * dv);
      DOWN:    pump = -iref * FIT_DN_GAIN * (1.0 + FIT_DN_SLOPE * dv);
      default: pump = 0.0;
    endcase
  endtask

  // The window flags compare each edge with the other side's pending pulse,
  // and perr takes their sum at the reference fall, as the detector does.
  always @(posedge ref_in)
    if (pfd_clr === 1'b0) begin
      early = pfd_state == DOWN && ($realtime - down_time) > FIT_WINDOW * 1.0e12;
      if (pfd_state == DOWN) pfd_state = IDLE;
      else if (pfd_state == IDLE) begin
        pfd_state = UP;
        up_time   = $realtime;
      end
      set_pump();
    end

  always @(posedge fb)
    if (pfd_clr === 1'b0) begin
      late = pfd_state == UP && ($realtime - up_time) > FIT_WINDOW * 1.0e12;
      if (pfd_state == UP) pfd_state = IDLE;
      else if (pfd_state == IDLE) begin
        pfd_state = DOWN;
        down_time = $realtime;
      end
      set_pump();
    end

  always @(negedge ref_in)
    if (pfd_clr === 1'b0) perr = late | early;

  always @(pfd_clr or hold or band or icp)
    if (pfd_clr !== 1'b0) begin
      pfd_state = IDLE;
      late      = 1'b0;
      early     = 1'b0;
      perr      = 1'b0;
      set_pump();
    end else
      set_pump();

endmodule
