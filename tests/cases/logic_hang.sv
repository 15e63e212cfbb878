// Testbench stand-in that never finishes.
module logic_hang;
  logic clk = 1'b0;
  always #1 clk = ~clk;
endmodule
