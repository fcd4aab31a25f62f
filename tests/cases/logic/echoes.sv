// test input: a bench that prints the number given as +n= as its figure
module echoes;
  int n;
  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n=");
    $display("failures = %0d", n);
    $finish;
  end
endmodule
