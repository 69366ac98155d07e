// Self-checking bench of frotx_seq against a reference model of the sequencer's edge table.
`timescale 1ps / 1ps

module frotx_seq_tb;

  localparam int LOW = 4006, HIGH = 4007, PERIOD = LOW + HIGH;  // 124.8 MHz
  localparam int DRIVE = 2000;                // inputs change this long after the rising edge
  localparam int SETTLE = 500;                // outputs compared this long after each edge
  localparam int CYCLES = 20000;
  localparam int SHOWN = 10;
  localparam logic [6:0] SEED = 7'h55;        // bpsk starts 1 0 1 0

  logic       clk = 1'b0, rst_n = 1'b1, start_tx = 1'b0;
  logic [4:0] n_pulses = '0;
  logic       bias_en, dco_en, pulse_tgl, bpsk, busy;

  frotx_seq dut (.*);

  always begin
    #LOW clk = 1'b1;
    #HIGH clk = 1'b0;
  end

  // PRBS7 (x^7 + x^6 + 1), in which bit k+7 is bit k xor bit k+1
  logic prbs [0:31];
  initial begin
    for (int k = 0; k < 7; k++) prbs[k] = SEED[6 - k];
    for (int k = 7; k < 32; k++) prbs[k] = prbs[k - 7] ^ prbs[k - 6];
  end

  // REFERENCE MODEL, counting rising edges from the one that takes start_tx
  logic model_bias = 0, model_dco = 0, model_tgl = 0, model_bpsk = 0, model_busy = 0;
  int   step = 0, length = 0;
  int   longest = 0;                          // bursts of 31 pulses run to the end

  always @(negedge rst_n) begin
    {model_bias, model_dco, model_tgl, model_bpsk, model_busy} = '0;
    step = 0;
  end

  always @(posedge clk) if (rst_n) begin
    if (!model_busy) begin
      if (start_tx && n_pulses != 0) begin
        {model_bias, model_busy} = 2'b11;
        step = 0;
        length = n_pulses;
      end
    end else begin
      step++;
      if (step == 1)
        model_dco = 1;
      else if (step <= length + 1)
        model_tgl = ~model_tgl;
      else begin
        {model_bias, model_dco, model_busy} = '0;
        if (length == 31) longest++;
      end
    end
  end

  always @(negedge clk) if (rst_n && model_dco) model_bpsk = prbs[step - 1];

  // CHECKS after every edge and every reset
  int  failures = 0;
  bit  checking = 0;

  task automatic compare(string name, logic got, logic want, string when);
    if (got !== want) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0d ps, %s: %s is %b, model %b (burst of %0d, edge %0d)",
                 $time, when, name, got, want, length, step);
    end
  endtask

  task automatic check(string when);
    compare("bias_en", bias_en, model_bias, when);
    compare("dco_en", dco_en, model_dco, when);
    compare("pulse_tgl", pulse_tgl, model_tgl, when);
    compare("bpsk", bpsk, model_bpsk, when);
    compare("busy", busy, model_busy, when);
  endtask

  always @(posedge clk) if (checking) #SETTLE check("rising edge");
  always @(negedge clk) if (checking) #SETTLE check("falling edge");
  always @(negedge rst_n) if (checking) #1 check("reset");

  // COVERAGE
  int bursts = 0, zero_requests = 0, ignored = 0, resets_in_burst = 0;

  always @(posedge clk) if (rst_n) begin
    if (!busy && start_tx && n_pulses == 0) zero_requests++;
    if (busy && start_tx && n_pulses != 0) ignored++;
    if (!busy && start_tx && n_pulses != 0) bursts++;
  end

  // STIMULUS, from a fixed seed
  int seed = 11;

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic drive(bit start, int count, int cycles = 1);
    repeat (cycles) begin
      @(posedge clk) #DRIVE;
      start_tx = start;
      n_pulses = count;
    end
  endtask

  // An offset into the cycle that stays clear of the edges and of the compare times.
  function automatic int off_edge(int margin);
    int offset;
    do offset = margin + draw(PERIOD - 2 * margin);
    while (offset >= HIGH - margin && offset <= HIGH + margin
           || offset >= SETTLE - 2 && offset <= SETTLE + 2
           || offset >= HIGH + SETTLE - 2 && offset <= HIGH + SETTLE + 2);
    return offset;
  endfunction

  task automatic reset_pulse(int style);
    case (style)
      0: @(posedge clk);
      1: @(negedge clk);
      default: begin
        @(posedge clk);
        #(off_edge(2));
      end
    endcase
    if (busy) resets_in_burst++;
    if (style < 2)
      rst_n <= 1'b0;                          // with the clock edge, after the flip-flops have taken it
    else
      rst_n = 1'b0;
    repeat (draw(3)) @(posedge clk);
    @(posedge clk);
    #(off_edge(1000)) rst_n = 1'b1;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    checking = 1;
    #(PERIOD + 1500) rst_n = 1'b1;

    // DIRECTED: the longest burst, n_pulses of 0, start_tx held through back-to-back bursts
    drive(1, 31);
    drive(0, 0, 40);
    drive(1, 0, 5);
    drive(1, 4, 20);
    drive(0, 0, 3);

    // RANDOM, with resets in the middle of bursts
    fork
      repeat (CYCLES)
        drive(draw(4) == 0, draw(8) == 0 ? 0 : draw(7) == 0 ? 31 : draw(32));
      repeat (CYCLES / 400) begin
        repeat (100 + draw(300)) @(posedge clk);
        wait (busy);
        repeat (draw(34)) @(posedge clk);
        reset_pulse(draw(4));
      end
    join
    drive(0, 0, 40);

    $display("covered: %0d bursts, %0d of 31 pulses, %0d starts with n_pulses 0, %0d starts while busy, %0d resets in a burst",
             bursts, longest, zero_requests, ignored, resets_in_burst);
    if (bursts < 100 || longest < 5 || zero_requests < 5 || ignored < 100 || resets_in_burst < 10)
      $fatal(1, "the stimulus missed its coverage");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
