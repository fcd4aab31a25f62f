// Power-up search for the leakage warning threshold. After reset the tap code
// starts at 0 and steps upward, giving each code three cycles to settle and two
// more for warn to pass the synchroniser. The first code with warn low is kept
// and cal_done rises, or code 5 is kept with cal_fail if all six warn. While en
// is low the search returns to code 0, and after en returns it waits out the
// comparator's start-up before it judges code 0 again.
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
  // After reset the count starts at WaitStart, and after each code change it
  // returns there. warn is sampled on the edge that leaves Decide - 2, 60 ns
  // after the code changed, because the drawn comparator takes up to 42 ns to
  // release warn at ss with 46 mV of overdrive. After en returns the count
  // starts at 0, so warn is sampled 818 to 838 ns after the rise of en, two
  // synchroniser edges and 40 counts. The drawn comparator, off while en is
  // low, raised warn 382 ns after en returned at ss, 1.62 V, 85 C with VLEAK
  // 60 mV under the tap, the slowest of the comparator start-up bench
  // (extracted), and later as VLEAK nears its lower trip.
  localparam int CountBits = 6;
  localparam logic [CountBits-1:0] Decide = 6'd40;
  localparam logic [CountBits-1:0] WaitStart = Decide - 6'd4;

  logic [2:0] code;
  logic [CountBits-1:0] count;

  // search clock, stopped once the search has ended
  // The latch takes the enable while clk is low, so search_clk cannot glitch.
  // Its driver is upsized in the netlist (mk/rowpath.mk): a minimum AND gate
  // gave the eleven flops an edge so slow that the count raced at tt.
  logic search_on;
  (* keep *) logic search_clk;

  always_latch
    if (!clk) search_on = !cal_done;

  assign search_clk = clk && search_on;

  // Code 0 is taken again after en returns, because the comparator restarts
  // with warn low and its hysteresis can keep warn low at a tap just above
  // VLEAK. The search from code 0 meets the same start as at power-up.
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= 3'd0;
      count    <= WaitStart;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else if (!cal_done) begin
      if (!en_sync) begin
        code  <= 3'd0;
        count <= '0;
      end else if (count != Decide) begin
        count <= count + 1'b1;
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
