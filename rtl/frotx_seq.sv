// Burst sequencer: wakes the transmitter, fires n_pulses BPSK windows and puts it back to sleep.
`timescale 1ps / 1ps

module frotx_seq #(
  parameter logic [6:0] SEED = 7'h55  // first four bits 1 0 1 0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_tx,
  input  logic [4:0] n_pulses,
  output logic       bias_en,
  output logic       dco_en,
  output logic       pulse_tgl,
  output logic       bpsk,
  output logic       busy
);

  logic [4:0] remaining;
  logic [6:0] prbs;

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      bias_en   <= 1'b0;
      dco_en    <= 1'b0;
      pulse_tgl <= 1'b0;
      remaining <= '0;
      prbs      <= SEED;
    end else if (!busy) begin
      if (start_tx && n_pulses != '0) begin
        busy      <= 1'b1;
        bias_en   <= 1'b1;
        remaining <= n_pulses;
        prbs      <= SEED;
      end
    end else if (!dco_en) begin
      dco_en <= 1'b1;
    end else if (remaining != '0) begin
      pulse_tgl <= ~pulse_tgl;
      remaining <= remaining - 5'd1;
      prbs      <= {prbs[5:0], prbs[6] ^ prbs[5]};
    end else begin
      busy    <= 1'b0;
      bias_en <= 1'b0;
      dco_en  <= 1'b0;
    end
  end

  // PHASE, on the falling edge so that it settles between windows
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      bpsk <= 1'b0;
    else if (dco_en)
      bpsk <= prbs[6];
  end

endmodule
