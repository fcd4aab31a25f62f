// Walks VLEAK down through the kept tap and back up in 1 mV steps at 27 C, at codes 2 and 5,
// and prints where WARN rises and falls, in mV from the tap
`timescale 1ns / 1ps
module comparator_probe;

  real vdd = 0.0, vss = 0.0;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [15:0] dout;
  logic warn, cal_done, cal_fail;
  logic [2:0] tap;

  odiram_model dut (
      .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .EN(en), .CS(1'b0), .WE(1'b0), .A(4'd0),
      .D(16'd0), .DOUT(dout), .WARN(warn), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail), .TAP(tap)
  );

  int codes[0:1] = '{2, 5};

  initial begin
    int rise_mv, fall_mv;
    #1 vdd = dut.vdd_v;
    dut.temp_c = 27.0;
    en = 1'b1;
    #1000;
    foreach (codes[k]) begin
      force dut.tap_sel = 6'b1 << codes[k];
      rise_mv = 999;
      fall_mv = 999;
      for (int mv = 40; mv >= -40; mv--) begin
        dut.level_shift_v = dut.shift_to(dut.tap_v[codes[k]] + mv / 1000.0);
        #100;
        if (warn && rise_mv == 999) rise_mv = mv;
      end
      for (int mv = -40; mv <= 40; mv++) begin
        dut.level_shift_v = dut.shift_to(dut.tap_v[codes[k]] + mv / 1000.0);
        #100;
        if (!warn && fall_mv == 999) fall_mv = mv;
      end
      $display("trip %0d %0d %0d", codes[k], rise_mv, fall_mv);
    end
    $finish;
  end

endmodule
