// Wrapper of iref_trim for the d_cosim model of ngspice.
`timescale 1ns/1ps

// The Icarus shim maps the first d_cosim pin to the MSB of each vector, so the
// concatenations below list the bits in the pin order of the d_cosim instance.
module iref_trim_cosim (
  input  wire [12:0] from_spice,
  output wire [11:0] to_spice
);

  wire       clk;
  wire       rst_n;
  wire       test_mode;
  wire       start;
  wire       decision;
  wire [6:0] code_in;
  wire       load;
  wire [6:0] code;
  wire       round;
  wire       reset;
  wire       latch;
  wire       steer;
  wire       done;

  reg [12:0] held;
  integer    index;

  // The adc_bridge reports X while an input is between its two thresholds, and
  // 0 to X to 1 would be two rising edges. Hold the last known level instead,
  // which makes each input a Schmitt trigger.
  // The first pass waits #0 so that iref_trim already waits on its reset edge
  // when the inputs leave X at time zero.
  initial begin
    #0;
    forever begin
      for (index = 0; index < 13; index = index + 1)
        if (from_spice[index] === 1'b0 || from_spice[index] === 1'b1)
          held[index] = from_spice[index];
      @(from_spice);
    end
  end

  assign {clk, rst_n, test_mode, start, decision,
          code_in[0], code_in[1], code_in[2], code_in[3], code_in[4], code_in[5], code_in[6],
          load} = held;

  assign to_spice = {code[0], code[1], code[2], code[3], code[4], code[5], code[6],
                     round, reset, latch, steer, done};

  iref_trim trim (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_mode (test_mode),
    .start     (start),
    .decision  (decision),
    .code_in   (code_in),
    .load      (load),
    .code      (code),
    .round     (round),
    .reset     (reset),
    .latch     (latch),
    .steer     (steer),
    .done      (done)
  );

endmodule
