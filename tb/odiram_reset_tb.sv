// Reset test of the macro's logic around the real-number model. RST_N goes low at power-up
// with the clock running, EN high, CS and WE low and the address and data pins unknown, and
// is released after four cycles. From the first clock edge after RST_N falls until 64
// cycles after its release, every output of the macro and of its two logic blocks is
// checked at each clock edge; the bench prints "reset_unknowns = N", the number of
// edges at which any of them was unknown or floating.
`timescale 1ns / 1ps
module odiram_reset_tb;

  real vdd = 0.0, vss = 0.0;
  logic clk = 1'b0, rst_n, en, cs = 1'b0, we = 1'b0;
  logic [3:0] a = 4'bx;
  logic [15:0] d = 16'bx;
  logic [15:0] dout;
  logic warn, cal_done, cal_fail;
  logic [2:0] tap;
  int unknowns = 0;
  bit checking = 1'b0;

  odiram_model dut (
      .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .EN(en), .CS(cs), .WE(we), .A(a), .D(d),
      .DOUT(dout), .WARN(warn), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail), .TAP(tap)
  );

  always #10 clk = ~clk;

  always @(posedge clk or negedge clk)
    if (checking && (^{dout, warn, cal_done, cal_fail, tap, dut.a_q, dut.acc_rd, dut.acc_wr, dut.keep_n,
                       dut.d_q, dut.tap_sel, dut.keep_en}) === 1'bx) begin
      unknowns++;
      $display("%.1f ns: unknown: DOUT %b WARN %b CAL_DONE %b CAL_FAIL %b TAP %b a_q %b acc %b%b keep_n %b d_q %b tap_sel %b keep_en %b",
               $realtime, dout, warn, cal_done, cal_fail, tap, dut.a_q, dut.acc_rd, dut.acc_wr, dut.keep_n,
               dut.d_q, dut.tap_sel, dut.keep_en);
    end

  initial begin
    #0.5 vdd = dut.vdd_v;
    #0.5 rst_n = 1'b0;
    en = 1'b1;
    @(posedge clk);
    checking = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) #2 rst_n = 1'b1;
    repeat (64) @(posedge clk);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
