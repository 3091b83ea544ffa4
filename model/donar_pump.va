// =============================================================================
// donar_pump.va  Behavioural charge pump and loop filter
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module donar_pump(up, dn, icp2, icp1, icp0, hold, vmid, iref, vctrl, vc1);
  inout up, dn, icp2, icp1, icp0, hold, vmid, iref, vctrl, vc1;
  electrical up, dn, icp2, icp1, icp0, hold, vmid, iref, vctrl, vc1;

  // mirror of iref, per side, over vctrl
  parameter real up_gain  = 1.0;
  parameter real up_slope = 0;
  parameter real dn_gain  = 1.0;
  parameter real dn_slope = 0;
  parameter real r_sense  = 1e3     from (0:inf);
  parameter real vsat     = 0.1     from (0:inf);

  // filter and hold
  parameter real r        = 10e3    from (0:inf);
  parameter real c1       = 16e-12  from (0:inf);
  parameter real c2       = 0.6e-12 from (0:inf);
  parameter real ron      = 200     from (0:inf);
  parameter real g2       = 0;
  parameter real gleak    = 1e-12   from (0:inf);

  parameter real vdd      = 1.8;
  parameter real vlogic   = 0.05    from (0:inf);

  real s_up, s_dn, s_hold, code, dv, iin, i_up, i_dn;

  analog begin
    // logic levels
    s_up   = 0.5*(1 + tanh((V(up)   - 0.5*vdd)/vlogic));
    s_dn   = 0.5*(1 + tanh((V(dn)   - 0.5*vdd)/vlogic));
    s_hold = 0.5*(1 + tanh((V(hold) - 0.5*vdd)/vlogic));
    code   = 4*0.5*(1 + tanh((V(icp2) - 0.5*vdd)/vlogic))
           + 2*0.5*(1 + tanh((V(icp1) - 0.5*vdd)/vlogic))
           +   0.5*(1 + tanh((V(icp0) - 0.5*vdd)/vlogic));

    // iref input, a low-impedance sink
    I(iref) <+ V(iref)/r_sense;
    iin = V(iref)/r_sense;

    // pump currents, (12 + icp)/16 of iref, soft compliance at the rails
    dv   = V(vctrl) - V(vmid);
    i_up = (12 + code)/16*iin*up_gain*(1 + up_slope*dv)*s_up*tanh((vdd - V(vctrl))/vsat);
    i_dn = (12 + code)/16*iin*dn_gain*(1 + dn_slope*dv)*s_dn*tanh(V(vctrl)/vsat);
    I(vctrl) <+ i_dn - i_up;

    // filter: r to c1, c2 on vctrl
    I(vctrl, vc1) <+ V(vctrl, vc1)/r;
    I(vc1)        <+ ddt(c1*V(vc1));
    I(vctrl)      <+ ddt(c2*V(vctrl));

    // conductance that the blocks on vctrl add, fitted over the loop's band
    I(vctrl, vmid) <+ g2*V(vctrl, vmid);

    // hold ties both plates to vmid
    I(vctrl, vmid) <+ s_hold*V(vctrl, vmid)/ron;
    I(vc1, vmid)   <+ s_hold*V(vc1, vmid)/ron;

    // A small leak to vmid gives the operating point a solution with hold
    // low. An .ic on vctrl and c1 overrides it.
    I(vctrl, vmid) <+ gleak*V(vctrl, vmid);
    I(vc1, vmid)   <+ gleak*V(vc1, vmid);
  end
endmodule
