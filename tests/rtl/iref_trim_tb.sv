// Self-checking testbench of iref_trim against a model of output A and the comparator.
`timescale 1ns/1ps

module iref_trim_tb;

  localparam real CLOCK_PERIOD_NS = 5000.0;
  localparam real TESTER_UA       = 20.0;
  localparam real UNIT_UA         = 0.00495 * 20.0;
  localparam real SEARCH_LIMIT_NS = 130000.0;
  localparam int  SEARCH_CYCLES   = 24;
  localparam int  WAIT_LIMIT      = 40;         // clock cycles allowed for a search to end

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_mode = 1'b0;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       load = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       reset;
  logic       latch;
  logic       steer;
  logic       done;
  wire [10:0] all_outputs = {code, half, reset, latch, steer, done};

  real     base_ua = 16.0;                      // I_base of the current case
  int      passed = 0;
  int      failed = 0;
  int      unknown_samples = 0;
  logic    reset_seen = 1'b0;
  realtime latch_rise_time = 0.0;
  realtime latch_fall_time = 0.0;
  int      sampling_edges = 0;
  int      open_latch_edges = 0;

  iref_trim dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_mode (test_mode),
    .start     (start),
    .decision  (decision),
    .code_in   (code_in),
    .load      (load),
    .code      (code),
    .half      (half),
    .reset     (reset),
    .latch     (latch),
    .steer     (steer),
    .done      (done)
  );

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  // ANALOG MODEL
  function automatic real output_a_ua(input logic [5:0] trim_code, input logic half_on);
    return base_ua + UNIT_UA * ($itor(trim_code) + (half_on ? 0.5 : 0.0));
  endfunction

  function automatic logic [5:0] nearest_code();
    real best_error;
    real error;
    logic [5:0] best;
    best_error = 1.0e9;
    best = 6'd0;
    for (int candidate = 0; candidate < 64; candidate++) begin
      error = output_a_ua(candidate[5:0], 1'b1) - TESTER_UA;
      if (error < 0.0)
        error = -error;
      if (error < best_error) begin
        best_error = error;
        best = candidate[5:0];
      end
    end
    return best;
  endfunction

  // The comparator is transparent while latch is high and holds its output otherwise.
  always @(latch or code or half or base_ua)
    if (latch === 1'b1)
      decision = output_a_ua(code, half) > TESTER_UA;

  // UNKNOWN MONITOR
  // Sample a little after every clock edge, once every output has settled.
  // Icarus 13 gets $isunknown of a concatenation wrong, hence all_outputs.
  always @(posedge clk or negedge clk) begin
    #100;
    if (reset_seen && $isunknown(all_outputs))
      unknown_samples++;
  end

  // LATCH MONITOR
  // A sampling edge is a rising clock edge that ends a compare phase. The values read here are
  // the ones from before the edge, because the design's own updates land later in the time step.
  always @(posedge latch) latch_rise_time = $realtime;
  always @(negedge latch) latch_fall_time = $realtime;

  always @(posedge clk)
    if (dut.searching === 1'b1 && dut.phase === dut.PHASE_COMPARE) begin
      sampling_edges++;
      if (latch !== 1'b0 || latch_fall_time < latch_rise_time
          || $realtime - latch_fall_time < CLOCK_PERIOD_NS / 2.0) begin
        open_latch_edges++;
        $display("  sampling edge at %0.0f ns: latch=%b, last fall at %0.0f ns",
                 $realtime, latch, latch_fall_time);
      end
    end

  // CHECKS
  task automatic check(input logic condition, input string name);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0d ns: code=%b half=%b reset=%b latch=%b steer=%b done=%b",
               name, $time, code, half, reset, latch, steer, done);
    end
  endtask

  function automatic logic idle_outputs(input logic [5:0] expected_code);
    return code === expected_code && half === 1'b1 && reset === 1'b1 && latch === 1'b0;
  endfunction

  // STIMULUS HELPERS
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic load_code(input logic [5:0] value);
    @(negedge clk);
    code_in = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
  endtask

  task automatic raise_start();
    @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
  endtask

  // Follows a search from the edge that detects start and models the expected
  // trial codes and phase outputs cycle by cycle.
  task automatic follow_search(input string name, input realtime start_time,
                               input logic [5:0] expected, input int stop_after);
    logic [5:0] result;
    logic [5:0] trial;
    int sequence_errors;
    int cycles;
    int phase;
    int bit_index;
    realtime done_time;

    result = 6'd0;
    sequence_errors = 0;
    cycles = 0;
    @(posedge clk);
    #1;
    check(done === 1'b0, {name, ": done cleared by start"});
    while (done !== 1'b1 && cycles < WAIT_LIMIT && cycles != stop_after) begin
      if (cycles < SEARCH_CYCLES) begin
        phase = cycles % 4;
        bit_index = 5 - cycles / 4;
        trial = result | (6'd1 << bit_index);
        if (code !== trial || half !== 1'b0 || reset !== (phase < 2) || latch !== (phase == 3)) begin
          sequence_errors++;
          $display("  %s: cycle %0d phase %0d expected code %b, got %b", name, cycles, phase, trial, code);
        end
        if (phase == 3 && !(output_a_ua(trial, 1'b0) > TESTER_UA))
          result = trial;
      end
      @(posedge clk);
      #1;
      cycles++;
    end
    done_time = $realtime - 1.0;
    check(sequence_errors == 0, {name, ": trial codes and phases"});

    if (cycles != stop_after) begin
      check(done === 1'b1 && cycles == SEARCH_CYCLES, {name, ": done after 24 cycles"});
      check(done_time - start_time <= SEARCH_LIMIT_NS, {name, ": search time"});
      check(code === expected, {name, ": final code is the nearest code"});
      check(idle_outputs(expected) && done === 1'b1, {name, ": outputs after the search"});
      if (code !== expected)
        $display("  %s: expected code %0d, got %0d", name, expected, code);
    end
  endtask

  // I_base is given in units below the tester current.
  task automatic search_case(input string name, input real steps_below);
    logic [5:0] expected;
    realtime start_time;
    base_ua = TESTER_UA - UNIT_UA * steps_below;
    expected = nearest_code();
    raise_start();
    start_time = $realtime;
    follow_search(name, start_time, expected, -1);
    clocks(3);
    check(code === expected && done === 1'b1, {name, ": result held"});
  endtask

  // SEQUENCE
  initial begin : sequence_block
    logic [5:0] expected;
    realtime start_time;

    // Reset values before the first clock edge
    #100;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check(!$isunknown(all_outputs), "no unknown output in reset");
    check(idle_outputs(6'b100000) && steer === 1'b0 && done === 1'b0, "reset values");
    #6900;
    rst_n = 1'b1;
    clocks(4);
    check(idle_outputs(6'b100000) && steer === 1'b0 && done === 1'b0, "idle after reset release");

    // Normal mode load
    load_code(6'd45);
    check(code === 6'd45 && done === 1'b0 && half === 1'b1 && steer === 1'b0, "load in normal mode");
    code_in = 6'd9;
    clocks(5);
    check(code === 6'd45, "code held without load");

    // Start ignored in normal mode
    raise_start();
    @(posedge clk);
    #1;
    check(idle_outputs(6'd45) && done === 1'b0, "start edge ignored in normal mode");
    clocks(30);
    check(idle_outputs(6'd45) && done === 1'b0, "start ignored in normal mode");

    // Start already high when test mode is entered
    @(negedge clk);
    test_mode = 1'b1;
    #1;
    check(steer === 1'b0, "steer is registered");
    @(posedge clk);
    #1;
    check(steer === 1'b1, "steer follows test mode");
    clocks(30);
    check(idle_outputs(6'd45) && done === 1'b0, "no search without a start edge");

    // Trim search over the whole range
    search_case("range -0.7", -0.7);
    search_case("range 0.2", 0.2);
    search_case("range 0.6", 0.6);
    search_case("range 1.3", 1.3);
    search_case("range 5.5", 5.5);
    search_case("range 12.45", 12.45);
    search_case("range 17.9", 17.9);
    search_case("range 31.4", 31.4);
    search_case("range 32.3", 32.3);
    search_case("range 47.6", 47.6);
    search_case("range 55.8", 55.8);
    search_case("range 62.8", 62.8);
    search_case("range 63.3", 63.3);
    search_case("range 64.5", 64.5);
    search_case("range 70.0", 70.0);

    // Best code 0.1 step above and below the tester current
    search_case("best code 0.1 step above", 25.4);
    check(output_a_ua(code, 1'b1) - TESTER_UA > 0.09 * UNIT_UA
          && output_a_ua(code, 1'b1) - TESTER_UA < 0.11 * UNIT_UA, "0.1 step above: error");
    search_case("best code 0.1 step below", 38.6);
    check(TESTER_UA - output_a_ua(code, 1'b1) > 0.09 * UNIT_UA
          && TESTER_UA - output_a_ua(code, 1'b1) < 0.11 * UNIT_UA, "0.1 step below: error");

    // Start just after a clock edge, the longest search
    base_ua = TESTER_UA - UNIT_UA * 44.6;
    expected = nearest_code();
    @(negedge clk);
    start = 1'b0;
    @(posedge clk);
    #1;
    start = 1'b1;
    start_time = $realtime;
    follow_search("start after an edge", start_time, expected, -1);

    // Done cleared by a load in test mode
    check(done === 1'b1, "done set before load");
    load_code(6'd21);
    check(code === 6'd21 && done === 1'b0, "load in test mode clears done");

    // Done kept when test mode drops after a search
    search_case("search before test mode drop", 20.7);
    @(negedge clk);
    test_mode = 1'b0;
    clocks(3);
    check(done === 1'b1 && idle_outputs(6'd20) && steer === 1'b0, "done kept after test mode drops");
    @(negedge clk);
    test_mode = 1'b1;
    clocks(2);

    // New start during a search
    base_ua = TESTER_UA - UNIT_UA * 10.3;
    raise_start();
    start_time = $realtime;
    follow_search("restart first", start_time, 6'd0, 9);
    base_ua = TESTER_UA - UNIT_UA * 50.7;
    expected = nearest_code();
    raise_start();
    start_time = $realtime;
    follow_search("restart", start_time, expected, -1);

    // Test mode dropped during a search
    load_code(6'd13);
    base_ua = TESTER_UA - UNIT_UA * 44.2;
    raise_start();
    start_time = $realtime;
    follow_search("abandon", start_time, 6'd0, 10);
    @(negedge clk);
    test_mode = 1'b0;
    @(posedge clk);
    #1;
    check(idle_outputs(6'd13) && done === 1'b0, "test mode drop restores the code");
    clocks(30);
    check(idle_outputs(6'd13) && done === 1'b0 && steer === 1'b0, "abandoned search stays stopped");

    // Test mode dropped after a restart keeps the code from before the first start
    @(negedge clk);
    test_mode = 1'b1;
    load_code(6'd58);
    raise_start();
    start_time = $realtime;
    follow_search("restart then abandon first", start_time, 6'd0, 6);
    raise_start();
    start_time = $realtime;
    follow_search("restart then abandon", start_time, 6'd0, 5);
    @(negedge clk);
    test_mode = 1'b0;
    clocks(2);
    check(idle_outputs(6'd58) && done === 1'b0, "abandon after restart restores the code");

    // Load during a search
    @(negedge clk);
    test_mode = 1'b1;
    base_ua = TESTER_UA - UNIT_UA * 40.2;
    expected = nearest_code();
    raise_start();
    start_time = $realtime;
    fork
      follow_search("load during search", start_time, expected, -1);
      begin
        clocks(7);
        code_in = 6'd3;
        load = 1'b1;
        clocks(2);
        load = 1'b0;
      end
    join

    // Asynchronous reset during a search
    base_ua = TESTER_UA - UNIT_UA * 30.3;
    raise_start();
    start_time = $realtime;
    follow_search("reset during search", start_time, 6'd0, 9);
    #1200;
    rst_n = 1'b0;
    #1;
    check(idle_outputs(6'b100000) && done === 1'b0 && steer === 1'b0, "asynchronous reset during a search");
    @(negedge clk);
    rst_n = 1'b1;
    clocks(30);
    check(idle_outputs(6'b100000) && done === 1'b0 && steer === 1'b1, "idle after reset during a search");

    check(sampling_edges > 0 && open_latch_edges == 0,
          $sformatf("latch low half a clock before every sampling edge (%0d of %0d open)",
                    open_latch_edges, sampling_edges));
    check(unknown_samples == 0, "no unknown output after the first reset");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Bounded run time, so a hung search still prints the counts.
  initial begin
    #50_000_000;
    failed++;
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
