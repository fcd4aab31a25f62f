// Prints the model's VLEAK over a grid of supplies, temperatures and shifts, and the
// shifts that place VLEAK at 27 C
`timescale 1ns / 1ps
module sensor_probe;

  real vdd = 0.0, vss = 0.0;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [15:0] dout;
  logic warn, cal_done, cal_fail;
  logic [2:0] tap;

  odiram_model dut (
      .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .EN(en), .CS(1'b0), .WE(1'b0), .A(4'd0),
      .D(16'd0), .DOUT(dout), .WARN(warn), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail), .TAP(tap)
  );

  real supplies[0:4] = '{1.62, 1.71, 1.8, 1.89, 1.98};
  real temps[0:5] = '{0.0, 27.0, 41.0, 55.0, 70.0, 85.0};
  real shifts[0:3] = '{0.0, -0.3, -1.0, 0.2};
  real targets[0:3] = '{0.02, 0.1, 0.4, 0.8};

  initial begin
    #1 vdd = dut.vdd_v;
    foreach (shifts[h]) begin
      dut.level_shift_v = shifts[h];
      foreach (supplies[s])
        foreach (temps[t])
          $display("vleak %.4f %.1f %.4f %.9e", supplies[s], temps[t], shifts[h], dut.vleak_at(supplies[s], temps[t]));
    end
    foreach (targets[k]) begin
      dut.level_shift_v = dut.shift_to(targets[k]);
      $display("placed %.4f %.9e %.9e", targets[k], dut.level_shift_v, dut.vleak_at(vdd, 27.0));
    end
    $finish;
  end

endmodule
