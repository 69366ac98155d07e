// Combining network: CA and CB with their mismatch, into the pad and the 50 ohm antenna
`include "disciplines.vams"

module frotx_combiner(na, nb, out);
  inout na, nb, out;
  electrical na, nb, out;

  parameter real c_couple = 2p from (0:inf); // mean of CA and CB
  parameter real mismatch = 0;               // (CA - CB) / c_couple
  parameter real c_out = 0.5p from [0:inf);  // pad, ESD and the core's own capacitance at out
  parameter real r_antenna = 50 from (0:inf);

  analog begin
    I(na, out) <+ c_couple * (1 + mismatch / 2) * ddt(V(na, out));
    I(nb, out) <+ c_couple * (1 - mismatch / 2) * ddt(V(nb, out));
    I(out) <+ V(out) / r_antenna + c_out * ddt(V(out));
  end
endmodule
