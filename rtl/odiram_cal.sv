// Power-up search for the leakage warning threshold. After reset the tap code
// starts at 0 and steps upward, giving each code two cycles to settle and two
// more for warn to pass the synchroniser. The first code with warn low is kept
// and cal_done rises, or code 5 is kept with cal_fail if all six warn. While en
// is low, and for two cycles after it returns, the wait for the current code
// starts over, because the comparator forces warn low while it is off.
module odiram_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       warn,
    output logic [5:0] tap_sel,
    output logic [2:0] tap,
    output logic       keep_en,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam logic [2:0] LastCode = 3'd5;

  // synchronisers, equal depth for en and warn
  // The en chain resets high, so a search that starts with en already settled
  // loses no cycles. If en is in fact low, en_sync falls two edges after reset,
  // before the first decision can be taken.
  logic warn_meta, warn_sync;
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warn_meta <= 1'b0;
      warn_sync <= 1'b0;
      en_meta   <= 1'b1;
      en_sync   <= 1'b1;
    end else begin
      warn_meta <= warn;
      warn_sync <= warn_meta;
      en_meta   <= en;
      en_sync   <= en_meta;
    end
  end

  // hold-off after en returns
  logic [1:0] holdoff;
  logic       paused;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) holdoff <= 2'd2;
    else if (!en_sync) holdoff <= 2'd0;
    else if (holdoff != 2'd2) holdoff <= holdoff + 2'd1;
  end

  assign paused = !en_sync || holdoff != 2'd2;

  // search
  logic [2:0] code;
  logic [1:0] wait_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 3'd0;
      wait_count <= 2'd0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (!cal_done) begin
      if (paused) begin
        wait_count <= 2'd0;
      end else if (wait_count != 2'd3) begin
        wait_count <= wait_count + 2'd1;
      end else if (!warn_sync) begin
        cal_done <= 1'b1;
      end else if (code == LastCode) begin
        cal_done <= 1'b1;
        cal_fail <= 1'b1;
      end else begin
        code       <= code + 3'd1;
        wait_count <= 2'd0;
      end
    end
  end

  // keeper enable, dropped at once when en falls
  logic keep_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) keep_q <= 1'b0;
    else keep_q <= cal_done && en_sync && warn_sync;
  end

  assign keep_en = keep_q && en;
  assign tap     = code;

  always_comb begin
    tap_sel = 6'd0;
    tap_sel[code] = 1'b1;
  end

endmodule
