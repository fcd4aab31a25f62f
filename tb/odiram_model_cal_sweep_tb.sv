// Calibration over replica voltages and temperatures, on the real-number model. For each
// VLEAK at 27 C from +from_mv to +to_mv in +step_mv steps (the die's replica shifted from
// the block run's, the same at every supply and temperature), EN is cycled as at power-up,
// the search runs at 27 C, and the die is then heated in 1 C steps to 85 C with the kept
// code held, 100 ns a step. One line each:
//   cal <vleak at 27 C, mV> <kept code> <cycles to cal_done> <cal_fail> <warning temperature, C>
// where the warning temperature is the first at which WARN is high, or -1 if it stays low.
`timescale 1ns / 1ps
module odiram_model_cal_sweep_tb;

  real vdd = 0.0, vss = 0.0;
  logic clk = 1'b0, rst_n, en, cs = 1'b0, we = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] dout;
  logic warn, cal_done, cal_fail;
  logic [2:0] tap;

  odiram_model dut (
      .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .EN(en), .CS(cs), .WE(we), .A(a), .D(d),
      .DOUT(dout), .WARN(warn), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail), .TAP(tap)
  );

  always #10 clk = ~clk;

  initial begin
    int from_mv, to_mv, step_mv, cycles, warm;
    if (!$value$plusargs("from_mv=%d", from_mv) || !$value$plusargs("to_mv=%d", to_mv) ||
        !$value$plusargs("step_mv=%d", step_mv) || step_mv <= 0)
      $fatal(1, "cal sweep: give +from_mv=, +to_mv= and +step_mv=");
    #0.5 vdd = dut.vdd_v;
    #0.5 rst_n = 1'b0;
    en = 1'b0;
    for (int mv = from_mv; mv <= to_mv; mv += step_mv) begin
      dut.temp_c = 27.0;
      dut.level_shift_v = dut.shift_to(mv / 1000.0);
      rst_n = 1'b0;
      en = 1'b0;
      repeat (2) @(posedge clk);
      en = 1'b1;
      // EN high for the comparator's start-up before RST_N rises, as the datasheet asks
      repeat (40) @(posedge clk);
      @(negedge clk) #2 rst_n = 1'b1;
      cycles = -1;
      for (int edge_count = 1; edge_count <= 200; edge_count++) begin
        @(posedge clk);
        #1;
        if (cal_done) begin
          cycles = edge_count;
          break;
        end
      end
      warm = -1;
      for (int temp = 27; temp <= 85; temp++) begin
        dut.temp_c = temp;
        repeat (5) @(posedge clk);
        if (warn) begin
          warm = temp;
          break;
        end
      end
      $display("cal %0d %0d %0d %0d %0d", mv, tap, cycles, cal_fail, warm);
    end
    $finish;
  end

endmodule
