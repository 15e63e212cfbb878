// Testbench stand-in that does not compile.
module logic_syntax_error;
  initial begin
    $display("logic.checks = 1")
  end
endmodule
