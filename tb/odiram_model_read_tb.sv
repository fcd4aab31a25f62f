// Two reads of the model, set up as the transistor read bench sets its columns: in
// column 0 row 0 holds 0 and rows 1 to 15 hold 1, in column 1 the reverse. The first read
// has the keepers held off, the second has them armed, keep_en being forced high a cycle
// before it. Prints each access from the word line to RD falling in column 0.
`timescale 1ns / 1ps
module odiram_model_read_tb;

  real vdd = 0.0, vss = 0.0;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, cs = 1'b0, we = 1'b0;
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

  task automatic read_row_0(input string name);
    @(negedge clk) cs = 1'b1;
    @(posedge clk);
    @(negedge clk) cs = 1'b0;
    @(posedge clk);
    if (dut.t_rd_fall[0] < 0.0) begin
      $display("model_read: column 0 never tripped");
      $finish(1);
    end
    $display("%s_access_ns = %.6g", name, dut.t_rd_fall[0] - dut.t_wl_rise);
    $display("%s_bl_fire_v = %.6g", name, dut.v_bl_fire[0]);
    $display("%s_keeper_on = %0d", name, dut.keeper_on[0]);
    $display("%s_stored_one_tripped = %0d", name, dut.t_rd_fall[1] >= 0.0);
    $display("%s_dout_word = %0d", name, dout);
  endtask

  initial begin
    #1 vdd = dut.vdd_v;
    dut.mem[0] = 16'b10;
    for (int r = 1; r < 16; r++) dut.mem[r] = 16'b01;
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b1;
    read_row_0("model");
    force dut.keep_en = 1'b1;
    @(posedge clk);
    read_row_0("model_armed");
    if (dut.keeper_on[1]) begin
      $display("model_read: the keeper came on for a stored 1");
      $finish(1);
    end
    $finish;
  end

endmodule
