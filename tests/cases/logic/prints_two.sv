// test input: a bench that prints a figure of 2 failures
module prints_two;
  initial begin
    $display("failures = 2");
    $finish;
  end
endmodule
