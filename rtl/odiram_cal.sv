// Power-up search for the leakage warning threshold. After reset the tap code
// starts at 0 and steps upward, giving each code three cycles to settle and two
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

  // one count for the hold-off after en returns and the wait at each code
  // Counts 0 and 1 are the hold-off, 2 to 5 the wait, and the code is judged
  // at 6. warn is sampled on the edge that leaves 4, 60 ns after the code
  // changed, because the drawn comparator takes up to 42 ns to release warn
  // at ss and its tap is still settling through the ladder.
  localparam logic [2:0] WaitStart = 3'd2;
  localparam logic [2:0] Decide = 3'd6;

  logic [2:0] code;
  logic [2:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= 3'd0;
      count    <= WaitStart;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else if (!cal_done) begin
      if (!en_sync) begin
        count <= 3'd0;
      end else if (count != Decide) begin
        count <= count + 3'd1;
      end else if (!warn_sync) begin
        cal_done <= 1'b1;
      end else if (code == LastCode) begin
        cal_done <= 1'b1;
        cal_fail <= 1'b1;
      end else begin
        code  <= code + 3'd1;
        count <= WaitStart;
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
