// =============================================================================
// donar_vco.va  Behavioural oscillator, integrated phase
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module donar_vco(vctrl, outp, outn);
  inout vctrl, outp, outn;
  electrical vctrl, outp, outn;
  electrical phase;

  parameter real f_band    = 1.0e9  from (0:inf);
  parameter real kvco      = 200e6;
  parameter real vmid      = 0.9;
  parameter real fmin      = 10e6   from (0:inf);
  parameter real vdd       = 1.8;
  parameter real sharpness = 6.0    from (0:inf);
  parameter real phase0    = 0.5;
  parameter real edge_step = 1e-12  from [0:inf);

  // The phase node counts cycles and is never wrapped. Its capacitor is
  // scaled by tscale so that the node current stays near 1 A at 1 GHz.
  parameter real tscale    = 1e-9   from (0:inf);

  real freq;
  real shape;
  real to_edge;

  analog begin
    // frequency from vctrl
    freq = max(f_band + kvco*(V(vctrl) - vmid), fmin);

    // phase integrator
    // OpenVAF reports the operating point of a transient as not static,
    // so the start is also found from $abstime. The ddt term stays in both
    // branches, or the transient starts from zero charge and loses phase0.
    I(phase) <+ ddt(tscale*V(phase));
    if (analysis("static") || $abstime <= 0)
      I(phase) <+ V(phase) - phase0;
    else
      I(phase) <+ -tscale*freq;

    // An adc_bridge sees an edge only at the next time point, so the step
    // is halved on the way to every output crossing, down to edge_step.
    if (edge_step > 0) begin
      to_edge = (0.5 - (V(phase) - 0.5*floor(2*V(phase))))/freq;
      $bound_step(max(0.5*to_edge, edge_step));
    end

    // output shaping
    shape = tanh(sharpness*sin(`M_TWO_PI*V(phase)));
    V(outp) <+ 0.5*vdd*(1 + shape);
    V(outn) <+ 0.5*vdd*(1 - shape);
  end
endmodule
