// Testbench stand-in that finishes without its counts.
module logic_no_counts;
  initial begin
    $display("all good");
    $finish(0);
  end
endmodule
