// Reference of the trim logic's pins, clock by clock, for the self-checking testbench.
`timescale 1ns/1ps

module iref_trim_reference (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic       start,
  input  logic       decision,
  input  logic [6:0] code_in,
  input  logic       load,
  output logic [6:0] code,
  output logic       round,
  output logic       reset,
  output logic       latch,
  output logic       steer,
  output logic       done,
  output int         step      // clock of the search, four a bit from the MSB, -1 when none runs
);

  localparam int LAST_STEP = 27;

  logic [6:0] saved;
  logic [6:0] next_code;
  logic       start_before;
  int         bit_index;

  // Each bit: trial code, settle, integrate with the pin released, compare. The latch is open for
  // the first half of the compare clock, and decision is taken at the edge that ends it.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code         <= 7'b1000000;
      saved        <= 7'b1000000;
      round        <= 1'b1;
      reset        <= 1'b1;
      latch        <= 1'b0;
      steer        <= 1'b0;
      done         <= 1'b0;
      start_before <= 1'b1;
      step         <= -1;
    end else begin
      start_before <= start;
      steer        <= test_mode;

      if (step >= 0 && !test_mode) begin
        code  <= saved;
        round <= 1'b1;
        reset <= 1'b1;
        done  <= 1'b0;
        step  <= -1;
      end else if (test_mode && start && !start_before) begin
        if (step < 0)
          saved <= code;
        code  <= 7'b1000000;
        round <= 1'b0;
        reset <= 1'b1;
        done  <= 1'b0;
        step  <= 0;
      end else if (step >= 0) begin
        step <= step == LAST_STEP ? -1 : step + 1;
        case (step % 4)
          1: reset <= 1'b0;
          2: latch <= 1'b1;
          3: begin
            bit_index = 6 - step / 4;
            next_code = code;
            if (decision)
              next_code[bit_index] = 1'b0;
            if (bit_index > 0)
              next_code[bit_index - 1] = 1'b1;
            else begin
              round <= 1'b1;
              done <= 1'b1;
            end
            code  <= next_code;
            reset <= 1'b1;
          end
        endcase
      end else if (load) begin
        code <= code_in;
        done <= 1'b0;
      end
    end

  always @(negedge clk or negedge rst_n)
    latch <= 1'b0;

endmodule
