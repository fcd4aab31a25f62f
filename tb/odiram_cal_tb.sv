// Self-checking bench for odiram_cal, with warn modelled as code < position
`timescale 1ns / 1ps
module odiram_cal_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic [5:0] tap_sel;
  logic [2:0] tap;
  logic       keep_en, cal_done, cal_fail;
  int         position = 0;
  int         errors = 0;
  bit         checking = 1'b0;

  // comparator model, off while en is low and for StartupNs after en rises
  // StartupNs lies well above the slowest start of the drawn comparator in the
  // start-up bench, 382 ns at ss, 1.62 V, 85 C with VLEAK 60 mV under the tap
  // (extracted), since the start is slower still nearer its lower trip. warn
  // rises 3 ns after the tap passes VLEAK but falls only 50 ns after the tap
  // moves back above it, as the drawn comparator does at a few tens of mV.
  localparam realtime StartupNs = 760.0;
  localparam realtime ReleaseNs = 50.0;
  logic    warn, comparator_on = 1'b1, slow_warn = 1'b0;
  logic    ideal_warn;
  realtime en_rise = -1000.0, warn_fall = -1000.0;

  assign ideal_warn = int'(tap) < position;
  always @(posedge en) en_rise = $realtime;
  always @(negedge ideal_warn) warn_fall = $realtime;
  always #1 begin
    comparator_on = en && ($realtime - en_rise >= StartupNs);
    slow_warn = ideal_warn || ($realtime - warn_fall < ReleaseNs);
  end
  assign #3 warn = comparator_on && slow_warn;

  always #10 clk = ~clk;

  odiram_cal dut (
      .clk(clk), .rst_n(rst_n), .en(en), .warn(warn),
      .tap_sel(tap_sel), .tap(tap), .keep_en(keep_en),
      .cal_done(cal_done), .cal_fail(cal_fail)
  );

  // unknowns and one-hot select
  always @(negedge clk) begin
    if (checking) begin
      if ((^{tap_sel, tap, keep_en, cal_done, cal_fail}) === 1'bx) begin
        errors++;
        $display("%0t: unknown output %b %b %b %b %b", $time, tap_sel, tap, keep_en, cal_done, cal_fail);
      end else if (tap_sel != 6'b1 << tap) begin
        errors++;
        $display("%0t: tap_sel %b does not match tap %0d", $time, tap_sel, tap);
      end
    end
  end

  task automatic fail(input string message);
    errors++;
    $display("%0t: position %0d: %s", $time, position, message);
  endtask

  task automatic reset_dut(input bit en_at_release);
    checking = 1'b0;
    rst_n = 1'b0;
    en = en_at_release;
    repeat (8) @(posedge clk);
    while (en && !comparator_on) @(posedge clk);
    #5 rst_n = 1'b1;
    checking = 1'b1;
  endtask

  // clock edges from reset release to cal_done, or -1 if it never rises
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

  task automatic check_result(input string label);
    int expected = position > 5 ? 5 : position;
    if (!cal_done) fail({label, ": cal_done low"});
    if (tap != expected) fail($sformatf("%s: kept code %0d, expected %0d", label, tap, expected));
    if (cal_fail != (position > 5)) fail($sformatf("%s: cal_fail %b", label, cal_fail));
  endtask

  int cycles;

  initial begin
    // search from every position, six meaning every code warns
    for (int start = 0; start <= 6; start++) begin
      position = start;
      reset_dut(1'b1);
      wait_done(40, cycles);
      check_result("search");
      if (cycles != 5 * ((position > 5 ? 5 : position) + 1))
        fail($sformatf("done after %0d cycles", cycles));
      if (cycles > 30) fail("search longer than 30 cycles");
      if (keep_en) fail("keep_en high after a clean search");

      // heating after the search raises keep_en, and en low drops it at once
      position = 7;
      repeat (4) @(posedge clk);
      #1;
      if (!keep_en) fail("keep_en low with warn high after the search");
      #4 en = 1'b0;
      #1;
      if (keep_en) fail("keep_en high with en low");
      if (int'(tap) != (cycles / 5) - 1) fail("code moved after the search");
      en = 1'b1;
    end

    // en low at reset release, then raised
    for (position = 0; position <= 6; position++) begin
      reset_dut(1'b0);
      repeat (12) @(posedge clk);
      #1;
      if (cal_done || tap != 3'd0) fail("search ran with en low");
      en = 1'b1;
      wait_done(120, cycles);
      check_result("en low at release");
    end

    // one-cycle en pulse at each code, at each phase of its wait
    for (position = 1; position <= 6; position++) begin
      for (int code = 0; code <= (position > 5 ? 5 : position); code++) begin
        for (int phase = 0; phase < 5; phase++) begin
          reset_dut(1'b1);
          while (int'(tap) != code && !cal_done) @(posedge clk);
          repeat (phase) @(posedge clk);
          if (!cal_done) begin
            #2 en = 1'b0;
            @(posedge clk);
            #2 en = 1'b1;
          end
          wait_done(120, cycles);
          check_result($sformatf("en pulse at code %0d phase %0d", code, phase));
        end
      end
    end

    // a long en low, then a second pulse while the comparator starts
    for (position = 0; position <= 6; position++) begin
      for (int gap = 4; gap <= 28; gap += 8) begin
        reset_dut(1'b1);
        repeat (7) @(posedge clk);
        #2 en = 1'b0;
        repeat (10) @(posedge clk);
        #2 en = 1'b1;
        repeat (gap) @(posedge clk);
        #2 en = 1'b0;
        @(posedge clk);
        #2 en = 1'b1;
        wait_done(120, cycles);
        check_result($sformatf("second pulse %0d cycles after en", gap));
      end
    end

    // en pulse after the search: keep_en follows only a warn that is valid
    for (int cool = 0; cool <= 5; cool++) begin
      position = cool;
      reset_dut(1'b1);
      wait_done(40, cycles);
      repeat (2) @(posedge clk);
      #2 en = 1'b0;
      @(posedge clk);
      #2 en = 1'b1;
      for (int edge_count = 0; edge_count < 40; edge_count++) begin
        @(posedge clk);
        #1;
        if (keep_en) fail("keep_en high on a cool die after an en pulse");
      end
      if (int'(tap) != cool) fail("code moved after an en pulse");

      // the same pulse on a hot die
      position = 7;
      repeat (4) @(posedge clk);
      #2 en = 1'b0;
      @(posedge clk);
      #2 en = 1'b1;
      repeat (int'(StartupNs / 20.0) + 4) @(posedge clk);
      #1;
      if (!keep_en) fail("keep_en low on a hot die once the comparator is up");
    end

    checking = 1'b0;
    if (errors != 0) $fatal(1, "odiram_cal_tb: %0d failures", errors);
    $display("odiram_cal_tb: pass");
    $finish;
  end

endmodule
