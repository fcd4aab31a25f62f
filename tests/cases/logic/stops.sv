// test input: a bench that stops on a fatal error before its figure
module stops;
  initial begin
    $fatal(1, "no parameters");
    $display("failures = 0");
  end
endmodule
