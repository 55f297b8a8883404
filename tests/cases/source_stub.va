`include "disciplines.vams"

// Column source stand-in: on while its gate is low, i0 plus an output conductance, and no
// current without headroom. ids reports the current from source to drain.
module source_stub(d, g, s, b);
  inout d, g, s, b;
  electrical d, g, s, b;
  parameter real i0 = 15e-6;
  parameter real gds = 1e-6;
  (* desc = "drain current", units = "A" *) real ids;
  real on, headroom;
  analog begin
    on = 0.5 * (1 + tanh((V(s, g) - 0.6) / 0.02));
    headroom = 1 - exp(-max(V(s, d), 0) / 0.03);
    ids = on * headroom * (i0 + gds * V(s, d));
    I(s, d) <+ ids;
  end
endmodule
