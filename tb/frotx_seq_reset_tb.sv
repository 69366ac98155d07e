// Reset test: no output of frotx_seq is unknown once rst_n has been asserted.
`timescale 1ps / 1ps

module frotx_seq_reset_tb;

  localparam int LOW = 4006, HIGH = 4007, PERIOD = LOW + HIGH;
  localparam int DRIVE = 2000;
  localparam int SETTLE = 500;
  localparam int CASES = 4;
  localparam int CYCLES = 300;
  localparam int SHOWN = 10;

  // Each case has its own sequencer, inputs and reset times.
  logic [CASES-1:0] clk, rst_n = 'x, start_tx = 'x;
  logic [4:0]       n_pulses [CASES];
  logic [CASES-1:0] bias_en, dco_en, pulse_tgl, bpsk, busy;
  bit   [CASES-1:0] clock_on = 4'b1110, armed = '0, defined = '0;
  logic             clock = 1'b0;

  for (genvar k = 0; k < CASES; k++) begin : sequencer
    assign clk[k] = clock_on[k] ? clock : 1'bx;
    frotx_seq dut (.clk(clk[k]), .rst_n(rst_n[k]), .start_tx(start_tx[k]), .n_pulses(n_pulses[k]),
                   .bias_en(bias_en[k]), .dco_en(dco_en[k]), .pulse_tgl(pulse_tgl[k]), .bpsk(bpsk[k]),
                   .busy(busy[k]));
  end

  always begin
    #LOW clock = 1'b1;
    #HIGH clock = 1'b0;
  end

  // CHECKS, from each case's first reset on
  int unknowns = 0;

  function automatic string name(int b);
    case (b)
      0: return "bias_en";
      1: return "dco_en";
      2: return "pulse_tgl";
      3: return "bpsk";
      default: return "busy";
    endcase
  endfunction

  task automatic check(string when);
    logic [4:0] outputs;
    for (int k = 0; k < CASES; k++) begin
      if (!armed[k]) continue;
      outputs = {busy[k], bpsk[k], pulse_tgl[k], dco_en[k], bias_en[k]};
      for (int b = 0; b < 5; b++)
        if ($isunknown(outputs[b])) begin
          unknowns++;
          if (unknowns <= SHOWN)
            $display("case %0d at %0d ps, %s: %s is %b", k, $time, when, name(b), outputs[b]);
        end
    end
  endtask

  always @(posedge clock) #SETTLE check("rising edge");
  always @(negedge clock) #SETTLE check("falling edge");

  // INPUTS: random from a fixed seed, or unknown until the case's reset is released
  int seed = 5;

  always @(posedge clock) begin
    #DRIVE;
    for (int k = 0; k < CASES; k++)
      if (defined[k] || k == 1) begin
        start_tx[k] = $random(seed);
        n_pulses[k] = $random(seed);
      end
  end

  task automatic assert_reset(int k);
    armed[k] = 1'b1;
    #1 check("reset asserted");
  endtask

  task automatic release_reset(int k, int at);
    #(at - $time) rst_n[k] = 1'b1;
    defined[k] = 1'b1;
  endtask

  initial begin
    for (int k = 0; k < CASES; k++) n_pulses[k] = 'x;
    fork
      // Clock and every input unknown, then the clock starts under reset.
      begin
        #3100 rst_n[0] = 1'b0;
        assert_reset(0);
        #(2 * PERIOD) clock_on[0] = 1'b1;
        release_reset(0, 5 * PERIOD + 1700);
      end
      // Random inputs and a running clock, reset off the edges.
      begin
        #(5 * PERIOD + 1234) rst_n[1] = 1'b0;
        assert_reset(1);
        release_reset(1, 7 * PERIOD + 3000);
      end
      // Never reset, a long burst requested, then reset with a rising edge.
      begin
        rst_n[2] = 1'b1;
        start_tx[2] = 1'b1;
        n_pulses[2] = 5'd31;
        repeat (7) @(posedge clock);
        rst_n[2] <= 1'b0;
        #0 assert_reset(2);
        release_reset(2, 9 * PERIOD + 5000);
      end
      // Unknown inputs, reset with a falling edge, then again in a burst.
      begin
        rst_n[3] = 1'b1;
        repeat (9) @(negedge clock);
        rst_n[3] <= 1'b0;
        #0 assert_reset(3);
        release_reset(3, 11 * PERIOD + 6000);
        wait (busy[3]);
        repeat (3) @(posedge clock);
        #2500 rst_n[3] = 1'b0;
        #1 check("reset asserted");
        release_reset(3, $time + PERIOD);
      end
    join

    #(CYCLES * PERIOD);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
