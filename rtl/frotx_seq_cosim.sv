// Sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ps / 1ps

module frotx_seq_cosim (
  input  logic [7:0] inputs,   // n_pulses[4:0], start_tx, rst_n, clk
  output logic [4:0] outputs   // busy, bpsk, pulse_tgl, dco_en, bias_en
);

  frotx_seq sequencer (
    .clk      (inputs[0]),
    .rst_n    (inputs[1]),
    .start_tx (inputs[2]),
    .n_pulses (inputs[7:3]),
    .bias_en  (outputs[0]),
    .dco_en   (outputs[1]),
    .pulse_tgl(outputs[2]),
    .bpsk     (outputs[3]),
    .busy     (outputs[4])
  );

endmodule
