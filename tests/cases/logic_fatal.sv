// Testbench stand-in that prints its counts and then stops with an error.
module logic_fatal;
  initial begin
    $display("logic.checks = 7");
    $display("logic.failures = 0");
    $fatal(1, "the testbench did not finish");
  end
endmodule
