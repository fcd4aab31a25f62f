// Self-checking bench of the macro's logic around the real-number model.
//
// Cases: the search from every replica position (VLEAK placed inside the window in which
// each code is the first quiet one, and below every tap, where the search must fail);
// EN low at the release of reset; EN pulsed low for one cycle at each code of a search;
// writes and reads of every word, cool and then hot with the keepers armed; and the
// keepers' enable, which may be low only inside a read's strobe. Every miss is printed
// and counted, and the bench ends by printing "failures = N".
`timescale 1ns / 1ps
module odiram_logic_tb;

  localparam real PeriodNs = 20.0;
  // the specification's search time at 27 C
  localparam int SearchCycles = 32;

  real vdd = 0.0, vss = 0.0;
  // RST_N and EN start unknown and are driven at 1 ns, as a supply's rise gives them edges
  logic clk = 1'b0, rst_n, en, cs = 1'b0, we = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] dout;
  logic warn, cal_done, cal_fail;
  logic [2:0] tap;
  int failures = 0;
  bit watching = 1'b0;

  odiram_model dut (
      .VDD(vdd), .VSS(vss), .CLK(clk), .RST_N(rst_n), .EN(en), .CS(cs), .WE(we), .A(a), .D(d),
      .DOUT(dout), .WARN(warn), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail), .TAP(tap)
  );

  always #(PeriodNs / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("%.1f ns: FAIL %s", $realtime, message);
  endtask

  // the keepers' enable is low only inside a read's strobe
  always @(dut.keep_n or dut.acc_rd or dut.acc_wr)
    if (watching) #0.001 if (dut.keep_n === 1'b0 && dut.acc_rd !== 1'b1) fail("keep_n low outside a read");

  // no unknown port once reset has been applied
  always @(posedge clk)
    if (watching && (^{dout, warn, cal_done, cal_fail, tap}) === 1'bx)
      fail($sformatf("unknown output %b %b %b %b %b", dout, warn, cal_done, cal_fail, tap));

  // ------------------------------------------------------------------ replica positions
  // Code p is the first quiet one where VLEAK lies above tap p by more than its upper
  // trip (vos) and below tap p-1 by more than that tap's lower trip (vos - hyst); the
  // position is the middle of that window. Position 6 lies halfway between VSS and tap
  // 5's lower trip, since VLEAK never reaches VSS.
  function automatic real vleak_for(input int position);
    real low, high;
    if (position == 6) return (dut.tap_v[5] + dut.vos[5] - dut.hyst[5]) / 2.0;
    low = dut.tap_v[position] + dut.vos[position];
    high = position == 0 ? low + 0.1 : dut.tap_v[position - 1] + dut.vos[position - 1] - dut.hyst[position - 1];
    return (low + high) / 2.0;
  endfunction

  task automatic place_replica(input int position);
    dut.temp_c = 27.0;
    dut.level_shift_v = dut.shift_to(vleak_for(position));
  endtask

  // reset with EN at the given level; EN high is held for the comparator's start-up first
  task automatic reset_macro(input bit en_at_release);
    watching = 1'b0;
    rst_n = 1'b0;
    cs = 1'b0;
    we = 1'b0;
    en = en_at_release;
    repeat (en_at_release ? 40 : 4) @(posedge clk);
    @(negedge clk) #2 rst_n = 1'b1;
    watching = 1'b1;
  endtask

  // clock edges from now until cal_done, or -1 within the limit
  task automatic wait_done(input int limit, output int cycles);
    cycles = -1;
    for (int edge_count = 1; edge_count <= limit; edge_count++) begin
      @(posedge clk);
      #1;
      if (cal_done) begin
        cycles = edge_count;
        return;
      end
    end
  endtask

  task automatic check_result(input int position, input string label);
    int want;
    want = position == 6 ? 5 : position;
    if (!cal_done) fail($sformatf("%s: position %0d: cal_done low", label, position));
    if (tap !== want[2:0]) fail($sformatf("%s: position %0d: kept code %0d, not %0d", label, position, tap, want));
    if (cal_fail !== (position == 6)) fail($sformatf("%s: position %0d: cal_fail %b", label, position, cal_fail));
  endtask

  // the warning stays low for the given number of cycles (or high, for a failed search)
  task automatic check_warning(input int position, input int cycles, input string label);
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk);
      if (warn !== (position == 6)) begin
        fail($sformatf("%s: position %0d: warn %b after the search", label, position, warn));
        return;
      end
    end
  endtask

  task automatic search_from_every_position();
    int cycles;
    for (int position = 0; position <= 6; position++) begin
      place_replica(position);
      reset_macro(1'b1);
      wait_done(SearchCycles, cycles);
      if (cycles < 0) fail($sformatf("search: position %0d: not done within %0d cycles", position, SearchCycles));
      else $display("search: position %0d: code %0d in %0d cycles", position, tap, cycles);
      check_result(position, "search");
      check_warning(position, 20, "search");
    end
  endtask

  task automatic en_low_at_reset();
    int cycles;
    place_replica(3);
    reset_macro(1'b0);
    repeat (10) @(posedge clk);
    if (cal_done) fail("EN low at reset: cal_done rose while EN was low");
    if (warn) fail("EN low at reset: warn high while EN was low");
    @(negedge clk) en = 1'b1;
    wait_done(200, cycles);
    if (cycles < 0) fail("EN low at reset: not done 200 cycles after EN rose");
    check_result(3, "EN low at reset");
    check_warning(3, 20, "EN low at reset");
  endtask

  // EN low for one cycle at each code that the search reaches, once each
  task automatic en_pulsed_in_search(input int position);
    int cycles;
    bit [5:0] pulsed;
    place_replica(position);
    reset_macro(1'b1);
    pulsed = '0;
    cycles = -1;
    for (int edge_count = 1; edge_count <= 1000; edge_count++) begin
      @(posedge clk);
      #1;
      if (cal_done) begin
        cycles = edge_count;
        break;
      end
      if (!pulsed[tap] && en) begin
        pulsed[tap] = 1'b1;
        @(negedge clk) en = 1'b0;
        @(negedge clk) en = 1'b1;
      end
    end
    if (cycles < 0) fail($sformatf("EN pulsed: position %0d: not done within 1000 cycles", position));
    if (pulsed[position] !== 1'b1) fail($sformatf("EN pulsed: position %0d: no pulse at the kept code", position));
    check_result(position, "EN pulsed");
    check_warning(position, 20, "EN pulsed");
  endtask

  // ------------------------------------------------------------------ accesses
  task automatic write_word(input logic [3:0] address, input logic [15:0] word);
    @(negedge clk);
    cs = 1'b1;
    we = 1'b1;
    a = address;
    d = word;
    @(negedge clk);
    cs = 1'b0;
    we = 1'b0;
    a = 4'bx;
    d = 16'bx;
  endtask

  // a read; DOUT is checked at the next rising edge, and the keepers' enable within the
  // strobe against the expectation
  task automatic read_word(input logic [3:0] address, input logic [15:0] word, input bit hot, input string label);
    bit armed;
    @(negedge clk);
    cs = 1'b1;
    we = 1'b0;
    a = address;
    @(posedge clk);
    #2 armed = dut.keep_n === 1'b0;
    @(negedge clk);
    cs = 1'b0;
    a = 4'bx;
    @(posedge clk);
    #1;
    if (dout !== word) fail($sformatf("%s: word %0d read %h, not %h", label, address, dout, word));
    if (armed !== hot) fail($sformatf("%s: word %0d read with keep_n %s", label, address, armed ? "low" : "high"));
  endtask

  function automatic logic [15:0] pattern(input int address, input int pass);
    logic [15:0] word;
    word = (address % 2 == 0) ? 16'haaaa : 16'h5555;
    word ^= 16'(address * 16'h1111);
    return pass == 0 ? word : ~word;
  endfunction

  task automatic every_word(input int pass, input bit hot, input string label);
    for (int w = 0; w < 16; w++) write_word(w[3:0], pattern(w, pass));
    for (int w = 0; w < 16; w++) read_word(w[3:0], pattern(w, pass), hot, label);
  endtask

  task automatic accesses();
    int cycles;
    place_replica(3);
    reset_macro(1'b1);
    wait_done(SearchCycles, cycles);
    check_result(3, "accesses");
    every_word(0, 1'b0, "cool");
    // heating moves VLEAK under the kept tap, the warning rises and the keepers arm
    dut.temp_c = 85.0;
    repeat (10) @(posedge clk);
    if (warn !== 1'b1) fail("hot: warn did not rise at 85 C");
    every_word(1, 1'b1, "hot");
    // EN low disarms the keepers at once
    @(negedge clk) en = 1'b0;
    #1;
    if (dut.keep_en !== 1'b0) fail("hot: keep_en stayed high with EN low");
    read_word(4'd5, pattern(5, 1), 1'b0, "hot, EN low");
    dut.temp_c = 27.0;
  endtask

  initial begin
    #0.5 vdd = dut.vdd_v;
    #0.5 rst_n = 1'b0;
    en = 1'b1;
    search_from_every_position();
    en_low_at_reset();
    en_pulsed_in_search(3);
    en_pulsed_in_search(5);
    accesses();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
