// test input: a bench that does not compile
module broken;
  initial begin
    this is not verilog;
  end
endmodule
