// Self-checking testbench of iref_trim around a model of output A and the comparator.
`timescale 1ns/1ps

module iref_trim_tb;

  localparam real PERIOD_NS       = 5000.0;
  localparam real TESTER_UA       = 20.0;
  localparam real UNIT            = 0.0026;    // of the range's centre
  localparam real RESOLUTION_UA   = 0.025;     // comparator, half a step
  localparam real INTEGRATE_NS    = 7500.0;    // pin integration that the resolution assumes
  localparam real SEARCH_LIMIT_NS = 150000.0;
  localparam int  SEARCH_CYCLES   = 28;
  localparam int  LAST_CODE       = 127;
  localparam int  WAIT_LIMIT      = 40;        // clocks before a search counts as hung
  localparam int  DIES            = 256;
  localparam int  RANDOM_CYCLES   = 4000;
  localparam int  SHOWN_FAILURES  = 40;

  // DIES
  // Corners move the untrimmed current from -12.2 to +17.3 %. The draw runs a few percent past
  // both ends, so that some dies need a code below 0 or above 127.
  localparam real OFFSET_LOW      = -0.16;
  localparam real OFFSET_HIGH     = 0.22;
  localparam real MISMATCH_SIGMA  = 0.0038;
  localparam real GAIN_SIGMA      = 0.005;     // every finger against the base
  localparam real FINGER_SIGMA    = 0.014;     // a one-unit finger's own weight, over sqrt(units)

  // PINS
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_mode = 1'b0;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic [6:0] code_in = 7'd0;
  logic       load = 1'b0;
  logic [6:0] code;
  logic       round;
  logic       reset;
  logic       latch;
  logic       steer;
  logic       done;

  iref_trim dut (.*);

  // The clock stays stopped until the first case has raised start.
  logic clock_running = 1'b0;

  initial begin
    wait (clock_running);
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string name);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL %s at %0.1f us: code=%0d round=%b reset=%b latch=%b steer=%b done=%b",
                 name, $realtime / 1000.0, code, round, reset, latch, steer, done);
    end
  endtask

  // OUTPUT A
  real centre_ua;            // output at code 64 with the rounding finger on, nominal weights
  real weight [7];           // each finger in units
  real round_weight;
  real resolution_ua = RESOLUTION_UA;
  real least_step = 1.0e9;   // of the drawn dies, in % of the centre
  real greatest_step = 0.0;

  function automatic real output_a_ua(input logic [6:0] value, input logic round_on);
    real units;
    units = round_on ? round_weight - 64.5 : -64.5;
    for (int index = 0; index < 7; index++)
      if (value[index])
        units += weight[index];
    return centre_ua * (1.0 + UNIT * units);
  endfunction

  function automatic real step_pct(input int value);
    return 100.0 * (output_a_ua(value + 1, 1'b1) - output_a_ua(value, 1'b1)) / centre_ua;
  endfunction

  task automatic equal_steps(input real centre);
    centre_ua = centre;
    for (int index = 0; index < 7; index++)
      weight[index] = 2.0 ** index;
    round_weight = 0.5;
  endtask

  int die_seed;

  function automatic real normal(input real sigma);
    return sigma * $dist_normal(die_seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // The code that a search with exact decisions ends on, and the nearest in normal mode
  function automatic logic [6:0] exact_search();
    logic [6:0] value;
    value = 7'd0;
    for (int index = 6; index >= 0; index--) begin
      value[index] = 1'b1;
      if (output_a_ua(value, 1'b0) > TESTER_UA)
        value[index] = 1'b0;
    end
    return value;
  endfunction

  function automatic logic [6:0] best_code();
    real error;
    real best_error;
    best_error = 1.0e9;
    best_code = 7'd0;
    for (int value = 0; value <= LAST_CODE; value++) begin
      error = output_a_ua(value, 1'b1) - TESTER_UA;
      error = error < 0.0 ? -error : error;
      if (error < best_error) begin
        best_error = error;
        best_code = value;
      end
    end
  endfunction

  // A search ends on a code only if the trial equal to that code (the one that set its lowest set
  // bit) was answered low and the trial one code above it was answered high. An answer can go
  // either way only inside the comparator's resolution.
  function automatic logic reachable(input int value);
    return (value == 0 || output_a_ua(value, 1'b0) <= TESTER_UA + resolution_ua)
           && (value == LAST_CODE || output_a_ua(value + 1, 1'b0) >= TESTER_UA - resolution_ua);
  endfunction

  function automatic int distance(input int first, input int second);
    return first > second ? first - second : second - first;
  endfunction

  task automatic draw_die(input int number);
    real gain;
    real offset;
    int  best;
    die_seed = 1000 + 7919 * number;
    offset = OFFSET_LOW + (OFFSET_HIGH - OFFSET_LOW) * $dist_uniform(die_seed, 0, 1_000_000) / 1.0e6;
    centre_ua = TESTER_UA * (1.0 + offset) * (1.0 + normal(MISMATCH_SIGMA));
    gain = normal(GAIN_SIGMA);
    for (int index = 0; index < 7; index++)
      weight[index] = 2.0 ** index * (1.0 + gain) * (1.0 + normal(FINGER_SIGMA / $sqrt(2.0 ** index)));
    round_weight = 0.5 * (1.0 + gain) * (1.0 + normal(FINGER_SIGMA / $sqrt(0.5)));
    for (int value = 0; value < LAST_CODE; value++) begin
      least_step = step_pct(value) < least_step ? step_pct(value) : least_step;
      greatest_step = step_pct(value) > greatest_step ? step_pct(value) : greatest_step;
    end

    // The resolution is half a step, so a search often takes one answer inside it. The one-code
    // check below rests on every code that such answers can reach lying next to the best code.
    best = best_code();
    for (int value = 0; value <= LAST_CODE; value++)
      if (reachable(value))
        check(distance(value, best) <= 1,
              $sformatf("die %0d: code %0d reachable inside the resolution, best %0d", number, value, best));
  endtask

  // COMPARATOR
  // Transparent while latch is high, so decision is unknown until the latch closes. It then holds
  // the sign of output A against the tester, if the code was settled a clock before the pin was
  // released and the pin integrated long enough. Inside the resolution the answer alternates, so
  // runs repeat and both answers occur.
  realtime code_change = 0.0;
  realtime reset_fall = 0.0;
  realtime latch_rise = 0.0;
  realtime latch_fall = 0.0;
  logic    choice = 1'b0;
  int      undecided [2] = '{0, 0};

  always @(code or round) code_change = $realtime;
  always @(negedge reset) reset_fall = $realtime;
  always @(posedge latch) begin
    latch_rise = $realtime;
    decision = 1'bx;
  end

  always @(negedge latch) begin
    real error;
    latch_fall = $realtime;
    error = output_a_ua(code, round) - TESTER_UA;
    if (reset !== 1'b0 || reset_fall > latch_rise || latch_fall - reset_fall < INTEGRATE_NS
        || reset_fall - code_change < PERIOD_NS)
      decision = 1'bx;
    else if (error > resolution_ua)
      decision = 1'b1;
    else if (error < -resolution_ua)
      decision = 1'b0;
    else begin
      choice = ~choice;
      decision = choice;
      undecided[choice]++;
    end
  end

  // REFERENCE
  // Every output is compared with the reference just after each clock edge and each reset, and at
  // every edge that takes decision the latch must have been closed for half a clock.
  logic [6:0] model_code;
  logic       model_round;
  logic       model_reset;
  logic       model_latch;
  logic       model_steer;
  logic       model_done;
  int         model_step;
  logic       reset_seen = 1'b0;
  int         sampling_edges = 0;

  iref_trim_reference model (
    .clk, .rst_n, .test_mode, .start, .decision, .code_in, .load,
    .code  (model_code),
    .round (model_round),
    .reset (model_reset),
    .latch (model_latch),
    .steer (model_steer),
    .done  (model_done),
    .step  (model_step)
  );

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(clk or negedge rst_n)
    if (reset_seen) begin
      #1;
      check({code, round, reset, latch, steer, done}
            === {model_code, model_round, model_reset, model_latch, model_steer, model_done},
            $sformatf("outputs against the reference (code %0d, round %b, reset %b, latch %b, steer %b, done %b)",
                      model_code, model_round, model_reset, model_latch, model_steer, model_done));
    end

  // The reference's step still holds its value from before the edge here.
  always @(posedge clk)
    if (rst_n && model_step >= 0 && model_step % 4 == 3) begin
      sampling_edges++;
      check(latch === 1'b0 && latch_fall > latch_rise && $realtime - latch_fall >= PERIOD_NS / 2.0,
            "latch closed half a clock before the sampling edge");
    end

  // STIMULUS HELPERS
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic load_code(input logic [6:0] value);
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

  // Clocks until done or the limit, from the edge that takes start
  task automatic wait_done(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  // To the falling edge inside the given clock of the search, so that a pin changed there is
  // taken by the edge that ends that clock
  task automatic wait_step(input int step);
    do
      @(negedge clk);
    while (model_step != step && model_step >= 0);
  endtask

  // A search with no decision inside the resolution must end where exact decisions lead
  task automatic check_result(input string name, input int band_before);
    if (undecided[0] + undecided[1] == band_before)
      check(code === exact_search(), {name, ": ends where exact decisions lead"});
    check((^code) !== 1'bx && reachable(code), {name, ": ends on a code that its answers allow"});
    check((^code) !== 1'bx && distance(code, best_code()) <= 1, {name, ": within one code of the best"});
  endtask

  // A search from the edge that takes start, checked against the model of output A
  task automatic follow_search(input string name, output logic [6:0] found);
    int      cycles;
    int      band_before;
    int      failures_before;
    realtime start_time;
    band_before = undecided[0] + undecided[1];
    failures_before = failures;
    start_time = $realtime;
    @(posedge clk);
    #1;
    check(code === 7'b1000000 && round === 1'b0 && done === 1'b0, {name, ": begins at the MSB, round off"});
    wait_done(cycles);
    found = code;
    check(done === 1'b1 && cycles == SEARCH_CYCLES, {name, ": done after 28 clocks"});
    check($realtime - 1.0 - start_time <= SEARCH_LIMIT_NS, {name, ": within 150 us of start"});
    check(round === 1'b1 && reset === 1'b1 && latch === 1'b0, {name, ": round on, pin reset after the search"});
    check_result(name, band_before);
    if (failures > failures_before && failures <= SHOWN_FAILURES)
      $display("  %s: centre %0.4f uA, found %0d, best %0d, exact %0d", name, centre_ua, code,
               best_code(), exact_search());
  endtask

  task automatic search(input string name, output logic [6:0] found);
    raise_start();
    follow_search(name, found);
  endtask

  // SEQUENCE
  logic [6:0] found;
  logic [6:0] other;
  logic [6:0] loaded;
  int         cycles;
  int         band_before;
  int         target;
  int         neighbour;
  int         ends [2] = '{0, 0};
  int         rounding_codes [8] = '{0, 1, 32, 63, 64, 65, 126, 127};
  int         band_codes [6] = '{1, 32, 63, 64, 96, 127};
  real        reset_delays [4] = '{100.0, 2400.0, 2600.0, 4900.0};   // after the falling edge, ns
  int         seed;

  function automatic logic chance(input int one_in);
    return $unsigned($random(seed)) % one_in == 0;
  endfunction

  initial begin
    // Start raised before the clock runs: start_q resets high, so the first edge sees no rise.
    // start_q is read inside the design, because Icarus takes an unknown start_q as no edge and
    // would hide a missing reset.
    #100;
    rst_n = 1'b0;
    #1;
    check(code === 7'b1000000 && round === 1'b1 && reset === 1'b1 && latch === 1'b0 && steer === 1'b0
          && done === 1'b0, "reset values");
    check(dut.start_q === 1'b1, "start_q reset high");
    #1000;
    rst_n = 1'b1;
    #1000;
    test_mode = 1'b1;
    #1000;
    start = 1'b1;
    #1000;
    clock_running = 1'b1;
    clocks(SEARCH_CYCLES + 4);
    check(code === 7'b1000000 && round === 1'b1 && reset === 1'b1 && steer === 1'b1 && done === 1'b0,
          "start raised before the clock runs starts no search");

    // The tester's sequence: clk running, rst_n low, test mode raised, start low for one rising
    // edge after rst_n rises, then raised
    draw_die(7);
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    test_mode = 1'b0;
    clocks(2);
    test_mode = 1'b1;
    clocks(2);
    rst_n = 1'b1;
    @(negedge clk);
    check(code === 7'b1000000 && done === 1'b0 && steer === 1'b1, "tester's sequence: reset code");
    start = 1'b1;
    follow_search("tester's sequence", found);
    clocks(5);
    check(code === found && done === 1'b1, "tester's sequence: code and done held");

    // Start held high through reset, with test mode on
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(code === 7'b1000000 && round === 1'b1 && reset === 1'b1 && latch === 1'b0 && steer === 1'b0
          && done === 1'b0, "reset values with the clock running");
    #9000;
    rst_n = 1'b1;
    clocks(30);
    check(code === 7'b1000000 && round === 1'b1 && done === 1'b0 && steer === 1'b1,
          "start held through reset starts no search");
    start = 1'b0;
    test_mode = 1'b0;
    clocks(2);

    // Normal mode
    load_code(7'd45);
    check(code === 7'd45 && done === 1'b0 && round === 1'b1 && steer === 1'b0, "load in normal mode");
    code_in = 7'd9;
    clocks(5);
    check(code === 7'd45, "code held without load");
    raise_start();
    clocks(30);
    check(code === 7'd45 && round === 1'b1 && reset === 1'b1 && done === 1'b0, "start ignored in normal mode");

    // Start held high through test-mode entry
    @(negedge clk);
    test_mode = 1'b1;
    #1;
    check(steer === 1'b0, "steer is registered");
    clocks(30);
    check(code === 7'd45 && round === 1'b1 && steer === 1'b1 && done === 1'b0,
          "start held through test-mode entry starts no search");

    // Start and test mode rising together
    equal_steps(TESTER_UA);
    @(negedge clk);
    test_mode = 1'b0;
    start = 1'b0;
    @(negedge clk);
    test_mode = 1'b1;
    start = 1'b1;
    @(posedge clk);
    #1;
    check(code === 7'b1000000 && round === 1'b0, "start with test-mode entry begins a search");
    wait_done(cycles);
    check(done === 1'b1 && code === best_code(), "search begun with test-mode entry");

    // Best code 0.1 step above and below the tester, equal steps, codes at both ends too. The
    // comparator is ideal in the first search, so that the rounding is seen alone, where a search
    // without the rounding finger ends one low. With the resolution back, the trial 0.4 step from
    // the tester lies inside it, so the next two searches take opposite answers.
    foreach (rounding_codes[index]) begin
      target = rounding_codes[index];
      for (int sign = -1; sign <= 1; sign += 2) begin
        equal_steps(TESTER_UA / (1.0 + UNIT * (target - 64.0 - sign * 0.1)));
        resolution_ua = 0.0;
        search($sformatf("best code %0d, 0.1 step %s, ideal comparator", target,
                         sign > 0 ? "above" : "below"), found);
        check(found === target, $sformatf("best code %0d, 0.1 step %s, ideal comparator: found", target,
                                          sign > 0 ? "above" : "below"));
        resolution_ua = RESOLUTION_UA;
        search($sformatf("best code %0d, 0.1 step %s, first", target, sign > 0 ? "above" : "below"), found);
        search($sformatf("best code %0d, 0.1 step %s, second", target, sign > 0 ? "above" : "below"), other);
        neighbour = sign > 0 ? target - 1 : target + 1;
        if (neighbour < 0 || neighbour > LAST_CODE)
          check(found === target && other === target,
                $sformatf("best code %0d, 0.1 step %s: found at the end of the range", target,
                          sign > 0 ? "above" : "below"));
        else
          check(found != other && (found == target || found == neighbour)
                && (other == target || other == neighbour),
                $sformatf("best code %0d, 0.1 step %s: both answers, the code and code %0d", target,
                          sign > 0 ? "above" : "below", neighbour));
      end
    end

    // Trial inside the comparator's resolution, each case twice for both answers. The offsets keep
    // the trials one code away outside the resolution at every band code, the steps being 45 to
    // 62 nA over the range.
    foreach (band_codes[index]) begin
      target = band_codes[index];
      for (int offset_na = -15; offset_na <= 15; offset_na += 15) begin
        equal_steps((TESTER_UA + offset_na / 1000.0) / (1.0 + UNIT * (target - 64.5)));
        search($sformatf("code %0d at %0d nA, first", target, offset_na), found);
        search($sformatf("code %0d at %0d nA, second", target, offset_na), other);
        check(found != other && (found == target || found == target - 1)
              && (other == target || other == target - 1),
              $sformatf("code %0d at %0d nA: both answers, one code apart", target, offset_na));
      end
    end

    // Dies over the corners and mismatch
    for (int die = 0; die < DIES; die++) begin
      draw_die(die);
      search($sformatf("die %0d", die), found);
      if (found == 0) ends[0]++;
      if (found == LAST_CODE) ends[1]++;
    end
    check(ends[0] > 0 && ends[1] > 0, $sformatf("dies end at code 0 (%0d) and 127 (%0d)", ends[0], ends[1]));
    $display("dies: steps %0.3f to %0.3f %% of the centre, %0d at code 0, %0d at code 127",
             least_step, greatest_step, ends[0], ends[1]);

    // Load in test mode clears done
    check(done === 1'b1, "done before the load in test mode");
    load_code(7'd21);
    check(code === 7'd21 && done === 1'b0 && round === 1'b1, "load in test mode clears done");

    // Test mode dropped after a search keeps code and done
    draw_die(3);
    search("before test mode drops", found);
    @(negedge clk);
    test_mode = 1'b0;
    clocks(3);
    check(code === found && done === 1'b1 && steer === 1'b0, "test mode dropped after a search");
    @(negedge clk);
    test_mode = 1'b1;
    clocks(2);

    // Start and load on one edge: start wins in test mode, load in normal mode
    equal_steps(TESTER_UA);
    code_in = 7'd5;
    @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    check(code === 7'b1000000 && round === 1'b0, "start wins over load in test mode");
    wait_done(cycles);
    check(code === best_code() && done === 1'b1, "search with a load at its start");
    @(negedge clk);
    test_mode = 1'b0;
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    clocks(2);
    check(code === 7'd5 && done === 1'b0 && round === 1'b1, "load wins over start in normal mode");
    @(negedge clk);
    test_mode = 1'b1;

    // Restart at every clock of a search after the first; half the restarts are then abandoned.
    // start falls inside the first clock, so that it can rise again at the end of the next.
    for (int step = 1; step < SEARCH_CYCLES; step++) begin
      draw_die(100 + step);
      loaded = 7'(7 * step + 3);
      load_code(loaded);
      raise_start();
      wait_step(0);
      start = 1'b0;
      wait_step(step);
      draw_die(200 + step);
      band_before = undecided[0] + undecided[1];
      start = 1'b1;
      @(posedge clk);
      #1;
      check(code === 7'b1000000 && round === 1'b0 && done === 1'b0, $sformatf("restart at clock %0d", step));
      if (step % 2 == 0) begin
        wait_done(cycles);
        check(done === 1'b1 && cycles == SEARCH_CYCLES, $sformatf("search after a restart at clock %0d", step));
        check_result($sformatf("search after a restart at clock %0d", step), band_before);
      end else begin
        wait_step(SEARCH_CYCLES - 1 - step);
        test_mode = 1'b0;
        @(posedge clk);
        #1;
        check(code === loaded && round === 1'b1 && reset === 1'b1 && done === 1'b0,
              $sformatf("test mode dropped after a restart at clock %0d restores the code", step));
        clocks(2);
        test_mode = 1'b1;
      end
    end

    // Test mode dropped at every clock of a search
    for (int step = 0; step < SEARCH_CYCLES; step++) begin
      draw_die(300 + step);
      loaded = 7'(11 * step + 1);
      load_code(loaded);
      raise_start();
      wait_step(step);
      test_mode = 1'b0;
      @(posedge clk);
      #1;
      check(code === loaded && round === 1'b1 && reset === 1'b1 && latch === 1'b0 && done === 1'b0,
            $sformatf("test mode dropped at clock %0d restores the code", step));
      clocks(5);
      check(code === loaded && done === 1'b0 && steer === 1'b0,
            $sformatf("search dropped at clock %0d stays stopped", step));
      test_mode = 1'b1;
      clocks(5);
      check(code === loaded && done === 1'b0, $sformatf("start held through test-mode entry, clock %0d", step));
    end

    // Load at every clock of a search
    for (int step = 0; step < SEARCH_CYCLES; step++) begin
      draw_die(400 + step);
      band_before = undecided[0] + undecided[1];
      raise_start();
      wait_step(step);
      code_in = ~exact_search();
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
      if (done !== 1'b1)
        wait_done(cycles);
      check(done === 1'b1, $sformatf("load at clock %0d of a search: done", step));
      check_result($sformatf("load at clock %0d of a search ignored", step), band_before);
    end

    // Asynchronous reset at every clock of a search, early and late in either half of the clock
    for (int step = 0; step < SEARCH_CYCLES; step++) begin
      draw_die(500 + step);
      raise_start();
      wait_step(step);
      #(reset_delays[step % 4]);
      rst_n = 1'b0;
      #1;
      check(code === 7'b1000000 && round === 1'b1 && reset === 1'b1 && latch === 1'b0 && steer === 1'b0
            && done === 1'b0, $sformatf("asynchronous reset at clock %0d", step));
      @(negedge clk);
      rst_n = 1'b1;
      clocks(30);
      check(code === 7'b1000000 && done === 1'b0 && steer === 1'b1,
            $sformatf("no search after the reset at clock %0d", step));
    end

    // Pins at random, against the model
    seed = 20261;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      if (chance(60)) test_mode = ~test_mode;
      if (chance(8)) start = ~start;
      load = chance(12);
      code_in = $random(seed);
      if (chance(40)) draw_die(1000 + cycle);
      if (chance(300)) begin
        // Never within 150 ns of a clock edge, where reset and clock would race
        #($unsigned($random(seed)) % 16 * 300 + 150);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
      end
    end
    load = 1'b0;

    $display("comparator: %0d sampling edges, %0d answers low and %0d high inside the resolution",
             sampling_edges, undecided[0], undecided[1]);
    check(sampling_edges > 0, $sformatf("sampling edges seen (%0d)", sampling_edges));
    check(undecided[0] > 0 && undecided[1] > 0,
          $sformatf("both answers inside the resolution (%0d low, %0d high)", undecided[0], undecided[1]));
    finish();
  end

  task automatic finish();
    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    if (checks == 0)
      $fatal(1, "no check ran");
    $finish(0);
  endtask

  // A hung run is no result, so it ends with an error and prints no count.
  initial begin
    #1_000_000_000;
    $fatal(1, "the testbench did not finish");
  end

endmodule
