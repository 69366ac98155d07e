// Ring DCO: frequency and start-up delay against the drive and capacitor codes
`include "constants.vams"
`include "disciplines.vams"

module frotx_dco(en, out);
  inout en, out;
  electrical en, out;
  electrical age;  // time since en rose, in ns

  parameter real vdd = 1.8;
  parameter real drv = 4;                  // drive units on, 0 to 7
  parameter real cap = 32;                 // capacitor code, 0 to 63
  parameter real g0 = 1.5e9 from (0:inf);  // f = (g0 + drv*gu) / (1 + cap*cu)
  parameter real gu = 0.4e9 from [0:inf);
  parameter real cu = 0.01 from [0:inf);
  parameter real n_start = 3 from [0:inf); // cycles from en to the first full swing
  parameter real sharp = 4 from (0:inf);   // edge sharpness of the output

  real f, on, cycles, running, wave;

  analog begin
    f = (g0 + drv * gu) / (1 + cap * cu);
    on = 0.5 * (1 + tanh((V(en) - vdd / 2) / 0.02));

    // AGE OF THE ENABLE
    // A ramp integrates exactly, so the phase below does not drift over a long burst.
    I(age) <+ 1e-9 * ddt(V(age)) - on + (1 - on) * 1e3 * V(age) + 1e-12 * V(age);

    // OUTPUT
    // The ring rests low until n_start cycles after en, then runs at f.
    cycles = f * 1e-9 * V(age) - n_start;
    running = 0.5 * (1 + tanh(8 * cycles));
    wave = tanh(sharp * sin(2 * `M_PI * cycles)) / tanh(sharp);
    V(out) <+ vdd / 2 * running * (1 + wave);
  end
endmodule
