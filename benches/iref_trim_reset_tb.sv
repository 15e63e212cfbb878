// Reset testbench of iref_trim: no output may be unknown from the first reset on.
`timescale 1ns/1ps

module iref_trim_reset_tb;

  localparam real PERIOD_NS = 5000.0;
  localparam int  PARTS     = 5;
  localparam int  INPUTS    = 13;
  localparam int  OUTPUTS   = 12;

  // Input levels at power-up, one part each, in the order {clk, rst_n, test_mode, start, decision,
  // code_in, load}
  localparam logic [PARTS*INPUTS-1:0] POWER_UP = {
    13'bx_xxxx_xxxx_xxxx,
    13'b0_0000_0000_0000,
    13'b1_1111_1111_1111,
    13'b0_1010_1010_1010,
    13'b1_0101_0101_0101
  };

  logic               clk;
  logic               rst_n;
  logic               test_mode;
  logic               start;
  logic [INPUTS-1:0]  inputs [PARTS];
  logic [OUTPUTS-1:0] outputs [PARTS];
  logic               reset_seen [PARTS];

  int samples = 0;
  int unknown_outputs = 0;   // output bits found unknown, summed over every part and sample

  for (genvar part = 0; part < PARTS; part++) begin : parts
    logic [6:0] code;
    logic       round;
    logic       reset;
    logic       latch;
    logic       steer;
    logic       done;

    iref_trim dut (
      .clk       (inputs[part][12]),
      .rst_n     (inputs[part][11]),
      .test_mode (inputs[part][10]),
      .start     (inputs[part][9]),
      .decision  (inputs[part][8]),
      .code_in   (inputs[part][7:1]),
      .load      (inputs[part][0]),
      .code      (code),
      .round     (round),
      .reset     (reset),
      .latch     (latch),
      .steer     (steer),
      .done      (done)
    );

    assign outputs[part] = {code, round, reset, latch, steer, done};

    initial reset_seen[part] = 1'b0;
    always @(negedge inputs[part][11]) reset_seen[part] = 1'b1;

    // Just after every edge of the part's clock and reset
    always @(inputs[part][12] or inputs[part][11]) begin
      #1;
      sample(part);
    end
  end

  // SAMPLING
  // Icarus 13 gets $isunknown of a concatenation wrong, so each bit is tested on its own.
  task automatic sample(input int part);
    if (reset_seen[part]) begin
      samples++;
      for (int index = 0; index < OUTPUTS; index++)
        if (outputs[part][index] !== 1'b0 && outputs[part][index] !== 1'b1) begin
          unknown_outputs++;
          $display("unknown output bit %0d of part %0d at %0.3f us: %b", index, part,
                   $realtime / 1000.0, outputs[part]);
        end
    end
  endtask

  // After power-up every part takes the same pins, and decision answers each latch pulse in turn.
  logic       decision = 1'b0;
  logic [6:0] code_in = 7'd0;
  logic       load = 1'b0;
  logic       shared = 1'b0;

  always @(negedge parts[0].latch) decision = ~decision;

  always @(*)
    if (shared)
      for (int part = 0; part < PARTS; part++)
        inputs[part] = {clk, rst_n, test_mode, start, decision, code_in, load};

  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic raise_start();
    @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
  endtask

  initial begin
    // Power-up levels, after time 0 so that the first change is an event
    #1;
    for (int part = 0; part < PARTS; part++)
      inputs[part] = POWER_UP[(PARTS - 1 - part) * INPUTS +: INPUTS];
    #2000;

    // Reset with every other input still at its power-up level, then a few clocks
    for (int part = 0; part < PARTS; part++)
      inputs[part][11] = 1'b0;
    #2000;
    for (int edge_count = 0; edge_count < 8; edge_count++) begin
      for (int part = 0; part < PARTS; part++)
        inputs[part][12] = edge_count % 2;
      #(PERIOD_NS / 2.0);
    end

    // Defined inputs, then release
    clk = 1'b0;
    rst_n = 1'b0;
    test_mode = 1'b0;
    start = 1'b0;
    shared = 1'b1;
    #(PERIOD_NS / 2.0);
    fork
      forever #(PERIOD_NS / 2.0) clk = ~clk;
    join_none
    clocks(2);
    rst_n = 1'b1;

    // Load, search, restart, abandon
    clocks(3);
    code_in = 7'd101;
    load = 1'b1;
    clocks(1);
    load = 1'b0;
    test_mode = 1'b1;
    raise_start();
    clocks(30);
    raise_start();
    clocks(10);
    raise_start();
    clocks(9);
    test_mode = 1'b0;
    clocks(5);

    // Asynchronous reset while the latch is open, then a search to its end
    test_mode = 1'b1;
    raise_start();
    wait (parts[0].latch === 1'b1);
    #700;
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    raise_start();
    clocks(30);

    $display("logic.reset_samples = %0d", samples);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    if (samples == 0)
      $fatal(1, "no output was sampled");
    $finish(0);
  end

  initial begin
    #100_000_000;
    $fatal(1, "the reset testbench did not finish");
  end

endmodule
