// =============================================================================
// donar_pump.va  Behavioural charge pump and loop filter
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module donar_pump(up, dn, hold, vmid, vctrl, vc1);
  inout up, dn, hold, vmid, vctrl, vc1;
  electrical up, dn, hold, vmid, vctrl, vc1;

  parameter real icp    = 100e-6  from [0:inf);
  parameter real r      = 10e3    from (0:inf);
  parameter real c1     = 16e-12  from (0:inf);
  parameter real c2     = 0.6e-12 from (0:inf);
  parameter real ron    = 200     from (0:inf);
  parameter real vdd    = 1.8;
  parameter real vlogic = 0.05    from (0:inf);
  parameter real vsat   = 0.1     from (0:inf);

  real s_up, s_dn, s_hold;
  real i_up, i_dn;

  analog begin
    // input levels, smooth about vdd/2
    s_up   = 0.5*(1 + tanh((V(up)   - 0.5*vdd)/vlogic));
    s_dn   = 0.5*(1 + tanh((V(dn)   - 0.5*vdd)/vlogic));
    s_hold = 0.5*(1 + tanh((V(hold) - 0.5*vdd)/vlogic));

    // pump currents with soft compliance at the rails
    i_up = icp*s_up*tanh((vdd - V(vctrl))/vsat);
    i_dn = icp*s_dn*tanh(V(vctrl)/vsat);
    I(vctrl) <+ i_dn - i_up;

    // filter: r to c1, c2 on vctrl
    I(vctrl, vc1) <+ V(vctrl, vc1)/r;
    I(vc1)        <+ ddt(c1*V(vc1));
    I(vctrl)      <+ ddt(c2*V(vctrl));

    // The operating point ties both nodes to vmid, so an analysis that
    // starts from it begins at the hold state whatever hold reads.
    if (analysis("static") || $abstime <= 0) begin
      I(vctrl, vmid) <+ V(vctrl, vmid)/ron;
      I(vc1, vmid)   <+ V(vc1, vmid)/ron;
    end else begin
      I(vctrl, vmid) <+ s_hold*V(vctrl, vmid)/ron;
      I(vc1, vmid)   <+ s_hold*V(vc1, vmid)/ron;
    end
  end
endmodule
