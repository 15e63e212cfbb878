// Trim register and successive-approximation trim search of the iref current reference.
module iref_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic       start,
  input  logic       decision,   // 1 when output A is above the tester current
  input  logic [6:0] code_in,
  input  logic       load,
  output logic [6:0] code,
  output logic       round,      // rounding finger, off while the search compares
  output logic       reset,
  output logic       latch,      // comparator latch, transparent while high
  output logic       steer,
  output logic       done
);

  localparam logic [6:0] RESET_CODE = 7'b1000000;

  // PHASES OF ONE BIT
  localparam logic [1:0] PHASE_TRIAL     = 2'd0;
  localparam logic [1:0] PHASE_SETTLE    = 2'd1;
  localparam logic [1:0] PHASE_INTEGRATE = 2'd2;
  localparam logic [1:0] PHASE_COMPARE   = 2'd3;

  logic       start_q;
  logic       searching;
  logic [1:0] phase;
  logic [6:0] trial;         // one-hot bit under test
  logic [6:0] saved_code;    // code held before the search began
  logic       start_rise;
  logic [6:0] kept_code;
  logic       latch_request; // high through the compare phase
  logic       latch_closed;  // high from the falling edge inside the compare phase

  assign start_rise = start & ~start_q;
  assign kept_code  = decision ? (code & ~trial) : code;

  // The latch opens on the rising edge that enters the compare phase and closes on the falling
  // edge half a clock later, so decision is held for half a clock before the rising edge that
  // samples it. The two flip-flops switch on opposite edges, so the gate never glitches.
  assign latch = latch_request & ~latch_closed;

  // LATCH CLOSE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      latch_closed <= 1'b0;
    else
      latch_closed <= latch_request;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code          <= RESET_CODE;
      round         <= 1'b1;
      reset         <= 1'b1;
      latch_request <= 1'b0;
      steer         <= 1'b0;
      done          <= 1'b0;
      start_q       <= 1'b1;  // a start held high through reset is not an edge
      searching     <= 1'b0;
      phase         <= PHASE_TRIAL;
      trial         <= 7'b0;
      saved_code    <= RESET_CODE;
    end else begin
      start_q <= start;
      steer   <= test_mode;

      if (searching && !test_mode) begin
        // Test mode dropped during a search: abandon it and restore the code held before it
        code          <= saved_code;
        round         <= 1'b1;
        reset         <= 1'b1;
        latch_request <= 1'b0;
        done          <= 1'b0;
        searching     <= 1'b0;
        phase         <= PHASE_TRIAL;
        trial         <= 7'b0;
      end else if (test_mode && start_rise) begin
        // A new start during a search restarts from the MSB and keeps the code saved by the first start
        if (!searching)
          saved_code <= code;
        code          <= 7'b1000000;
        trial         <= 7'b1000000;
        phase         <= PHASE_TRIAL;
        searching     <= 1'b1;
        round         <= 1'b0;
        reset         <= 1'b1;
        latch_request <= 1'b0;
        done          <= 1'b0;
      end else if (searching) begin
        // Load during a search is ignored
        case (phase)
          PHASE_TRIAL: begin
            phase <= PHASE_SETTLE;
          end
          PHASE_SETTLE: begin
            phase <= PHASE_INTEGRATE;
            reset <= 1'b0;
          end
          PHASE_INTEGRATE: begin
            phase         <= PHASE_COMPARE;
            latch_request <= 1'b1;
          end
          PHASE_COMPARE: begin
            phase         <= PHASE_TRIAL;
            reset         <= 1'b1;
            latch_request <= 1'b0;
            if (trial[0]) begin
              code      <= kept_code;
              round     <= 1'b1;
              done      <= 1'b1;
              searching <= 1'b0;
              trial     <= 7'b0;
            end else begin
              code  <= kept_code | (trial >> 1);
              trial <= trial >> 1;
            end
          end
        endcase
      end else if (load) begin
        // Load in either mode when no search runs or starts
        code <= code_in;
        done <= 1'b0;
      end
    end
  end

endmodule
