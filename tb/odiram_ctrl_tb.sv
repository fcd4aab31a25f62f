// Self-checking testbench of odiram_ctrl
`timescale 1ns / 1ps

module odiram_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] rd = '0;
    logic        keep_en = 1'b0;
    logic        timeout = 1'b0;
    logic [3:0]  a_q;
    logic        acc_rd, acc_wr, keep_n;
    logic [15:0] d_q, dout;

    int failures = 0;
    int unknowns = 0;
    bit out_of_reset = 1'b0;
    bit stop_high = 1'b0;

    // The time-out is shorter than at any corner of the analog timer, so a
    // strobe that outlives the high half would show.
    localparam real TimeoutNs = 12.0;

    odiram_ctrl dut (.*);

    // clock, held high while stop_high is set
    initial forever begin
        #10;
        if (!(stop_high && clk)) clk = !clk;
    end

    // access timer, as the analog block behaves
    always @(posedge clk) begin : timer
        #(TimeoutNs) timeout = 1'b1;
    end

    always @(negedge clk) begin
        disable timer;
        timeout = 1'b0;
    end

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // unknown outputs after reset
    always @(a_q, acc_rd, acc_wr, keep_n, d_q, dout)
        if (out_of_reset && (^{a_q, acc_rd, acc_wr, keep_n, d_q, dout}) === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output %b %b %b %b %h %h", a_q, acc_rd, acc_wr, keep_n, d_q, dout));
        end

    // One cycle: drive inputs in the low half, check both halves.
    task automatic cycle(input bit select, input bit write, input logic [3:0] address,
                         input logic [15:0] data, input logic [15:0] read_bits,
                         input bit keep);
        logic [15:0] d_before, dout_before;
        bit armed;
        d_before = d_q;
        @(negedge clk);
        // the keepers are armed by keep_en as it was at this falling edge
        armed = keep_en;
        #5;
        dout_before = dout;
        cs = select;
        we = write;
        a = address;
        d = data;
        keep_en = keep;
        @(posedge clk);
        #2;

        // high half
        if (acc_rd !== (select && !write)) fail("acc_rd in the high half");
        if (acc_wr !== (select && write)) fail("acc_wr in the high half");
        if (select && a_q !== address) fail("a_q not loaded");
        if (select && write && d_q !== data) fail("d_q not loaded on write");
        if (!(select && write) && d_q !== d_before) fail("d_q changed without a write");
        if (keep_n !== !(keep && armed && select && !write)) fail("keep_n in the high half");
        rd = read_bits;

        // Inputs may move once the edge has passed, and the strobes must not follow.
        cs = !select;
        we = !write;
        #6;
        if (acc_rd !== (select && !write) || acc_wr !== (select && write))
            fail("strobe dropped inside the high half");
        cs = select;
        we = write;

        // low half
        @(negedge clk);
        #2;
        if (acc_rd !== 1'b0 || acc_wr !== 1'b0) fail("strobe high in the low half");
        if (keep_n !== 1'b1) fail("keep_n low in the low half");
        if (select && !write) begin
            if (dout !== read_bits) fail("dout did not capture rd at the end of the read");
        end else if (dout !== dout_before) begin
            fail("dout changed without a read");
        end
        dout_before = dout;
        rd = ~read_bits;
        #5;
        if (dout !== dout_before) fail("dout followed rd after the end of the access");
        if (select && a_q !== address) fail("a_q moved in the low half");
    endtask

    // One access with the clock stopped high for stop_ns: the timer must end it
    // exactly as a clock fall would, and the clock's later fall must start nothing.
    task automatic stopped_cycle(input bit write, input logic [3:0] address,
                                 input logic [15:0] data, input logic [15:0] read_bits,
                                 input real stop_ns);
        bit armed;
        @(negedge clk);
        armed = keep_en;
        #5;
        cs = 1'b1;
        we = write;
        a = address;
        d = data;
        keep_en = 1'b1;
        @(posedge clk);
        stop_high = 1'b1;
        #2;
        if (acc_rd !== !write || acc_wr !== write) fail("stopped cycle: no strobe");
        if (keep_n !== (write || !armed)) fail("stopped cycle: keep_n during the access");
        rd = read_bits;
        #(TimeoutNs - 2.5);
        if (acc_rd !== !write || acc_wr !== write) fail("stopped cycle: strobe ended before the time-out");
        #1;
        if (acc_rd !== 1'b0 || acc_wr !== 1'b0) fail("stopped cycle: strobe outlived the time-out");
        if (keep_n !== 1'b1) fail("stopped cycle: keep_n held after the time-out");
        if (!write && dout !== read_bits) fail("stopped cycle: dout did not capture rd at the time-out");
        rd = ~read_bits;
        #(stop_ns - TimeoutNs);
        if (clk !== 1'b1) fail("stopped cycle: clock did not stay high");
        if (acc_rd !== 1'b0 || acc_wr !== 1'b0 || keep_n !== 1'b1)
            fail("stopped cycle: access restarted while the clock was stopped");
        if (!write && dout !== read_bits) fail("stopped cycle: dout moved while the clock was stopped");
        if (write && d_q !== data) fail("stopped cycle: d_q not loaded");
        stop_high = 1'b0;
        cs = 1'b0;
        @(negedge clk);
        #2;
        if (acc_rd !== 1'b0 || acc_wr !== 1'b0) fail("stopped cycle: strobe after the clock fell");
        if (!write && dout !== read_bits) fail("stopped cycle: dout moved at the clock fall");
    endtask

    // Strobes must never be high while clk is low.
    always @(acc_rd, acc_wr)
        if (out_of_reset && clk === 1'b0 && (acc_rd === 1'b1 || acc_wr === 1'b1)) begin
            #0.3;
            if (clk === 1'b0 && (acc_rd === 1'b1 || acc_wr === 1'b1)) fail("strobe rose in the low half");
        end

    initial begin
        #1;
        rst_n = 1'b0;
        #24;
        if (a_q !== '0 || acc_rd !== 1'b0 || acc_wr !== 1'b0 || keep_n !== 1'b1 ||
            d_q !== '0 || dout !== '0)
            fail("outputs not cleared by reset");
        rst_n = 1'b1;
        out_of_reset = 1'b1;

        cycle(1, 1, 4'd3, 16'hA5C3, 16'h0000, 0);
        cycle(1, 0, 4'd3, 16'h1234, 16'hA5C3, 1);
        cycle(1, 0, 4'd9, 16'hFFFF, 16'h5A3C, 1);
        cycle(1, 1, 4'd9, 16'h5A3C, 16'h0F0F, 1);
        cycle(1, 1, 4'd12, 16'h8001, 16'hF0F0, 0);
        cycle(0, 1, 4'd7, 16'h7777, 16'h00FF, 1);
        cycle(0, 0, 4'd7, 16'h3333, 16'hFF00, 0);
        cycle(1, 0, 4'd15, 16'hCCCC, 16'h8001, 0);
        cycle(1, 0, 4'd0, 16'h0000, 16'h7FFE, 1);
        cycle(1, 1, 4'd0, 16'hFFFF, 16'h1111, 1);

        // clock stopped high in a read of each value and in a write, then normal cycles
        stopped_cycle(0, 4'd5, 16'h0000, 16'h0000, 200.0);
        stopped_cycle(0, 4'd6, 16'h0000, 16'hFFFF, 45.0);
        stopped_cycle(1, 4'd7, 16'hC3A5, 16'h0F0F, 45.0);
        cycle(1, 0, 4'd7, 16'h0000, 16'hC3A5, 1);
        cycle(1, 1, 4'd8, 16'h6666, 16'h9999, 0);

        // reset in mid-run clears every register
        @(posedge clk);
        #3;
        out_of_reset = 1'b0;
        rst_n = 1'b0;
        #1;
        if (a_q !== '0 || acc_rd !== 1'b0 || acc_wr !== 1'b0 || d_q !== '0 || dout !== '0)
            fail("asynchronous reset");

        if (failures == 0) begin
            $display("PASS: odiram_ctrl, 0 failures, 0 unknowns");
            $finish(0);
        end
        $display("FAILED: %0d failures, %0d unknowns", failures, unknowns);
        $fatal(1);
    end

endmodule
