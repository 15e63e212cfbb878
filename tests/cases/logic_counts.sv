// Testbench stand-in that prints two counts and finishes.
module logic_counts;
  initial begin
    $display("FAIL a check that failed");
    $display("logic.failures = 2");
    $display("logic.checks = 7");
    $finish(0);
  end
endmodule
