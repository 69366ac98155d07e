// Dual PA: two banks of weighted tri-state units with their pre-charge and pre-discharge devices
`include "disciplines.vams"

module frotx_pa(in, bpsk, pa_en, pc, pd, na, nb);
  inout in, bpsk, pa_en, pc, pd, na, nb;
  electrical in, bpsk, pa_en, pc, pd, na, nb;

  parameter real vdd = 1.8;
  parameter integer unit_bits = 255;            // unit bits, weights 8 8 4 4 2 2 1 1 from bit 7 down
  parameter real r_up = 1000 from (0:inf);   // pull-up of one unit weight
  parameter real r_down = 1000 from (0:inf); // pull-down of one unit weight
  parameter real v_switch = 0.9;             // input level at which a unit's output turns
  parameter real r_pc = 100 from (0:inf);    // pre-charge pfet on na
  parameter real r_pd = 100 from (0:inf);    // pre-discharge nfet on nb
  parameter real c_na = 100f from [0:inf);   // na and nb to ground, PA side of CA and CB
  parameter real c_nb = 100f from [0:inf);

  real weight, high, flip, drive, enabled, charge, discharge;

  analog function real logic;
    input level, threshold;
    real level, threshold;
    logic = 0.5 * (1 + tanh((level - threshold) / 0.02));
  endfunction

  analog begin
    weight = 1 * (unit_bits % 2) + 1 * ((unit_bits / 2) % 2) + 2 * ((unit_bits / 4) % 2) + 2 * ((unit_bits / 8) % 2)
           + 4 * ((unit_bits / 16) % 2) + 4 * ((unit_bits / 32) % 2) + 8 * ((unit_bits / 64) % 2) + 8 * ((unit_bits / 128) % 2);

    // DRIVE, with bpsk choosing the polarity
    high = logic(V(in), v_switch);
    flip = logic(V(bpsk), vdd / 2);
    drive = high + flip - 2 * high * flip;
    enabled = logic(V(pa_en), vdd / 2);
    I(na) <+ enabled * weight * (drive * (V(na) - vdd) / r_up + (1 - drive) * V(na) / r_down);
    I(nb) <+ enabled * weight * (drive * (V(nb) - vdd) / r_up + (1 - drive) * V(nb) / r_down);

    // REST LEVELS, na at vdd while pc is low, nb at ground while pd is high
    charge = 1 - logic(V(pc), vdd / 2);
    discharge = logic(V(pd), vdd / 2);
    I(na) <+ charge * (V(na) - vdd) / r_pc;
    I(nb) <+ discharge * V(nb) / r_pd;

    I(na) <+ c_na * ddt(V(na));
    I(nb) <+ c_nb * ddt(V(nb));
  end
endmodule
