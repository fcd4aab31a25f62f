// Odiram control: input registers, access strobes and output register.
//
// Inputs are registered at the rising edge of clk. The access strobes are
// clock gates: a latch that is transparent while clk is low holds the kind of
// the coming cycle, and the strobe is the access window ANDed with it, so it
// cannot glitch. The window is the high half of clk, cut short by the analog
// timer if clk stays high too long, and its fall is the only end of an access:
// it closes the output register, releases keep_n, and through the row decoder
// starts the precharge and then drops the word line. keep_n enables the keepers
// and the replica row that fires their sense latches, so a die that runs cool
// never fires them.
module odiram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [15:0] rd,
    input  logic        keep_en,
    input  logic        timeout,
    output logic [3:0]  a_q,
    output logic        acc_rd,
    output logic        acc_wr,
    output logic        keep_n,
    output logic [15:0] d_q,
    output logic [15:0] dout
);

    logic read_next, write_next;
    logic read_cycle, write_cycle;
    logic window;
    logic keep_arm;
    logic data_clk;

    // address register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) a_q <= '0;
        else if (cs) a_q <= a;

    // access strobes
    assign read_next = cs && !we;
    assign write_next = cs && we;

    always_latch
        if (!rst_n) begin
            read_cycle = 1'b0;
            write_cycle = 1'b0;
        end else if (!clk) begin
            read_cycle = read_next;
            write_cycle = write_next;
        end

    // The timer rises only after the fastest corner's high half, so in normal
    // operation the clock's fall ends every access.
    assign window = clk && !timeout;
    assign acc_rd = window && read_cycle;
    assign acc_wr = window && write_cycle;

    // keeper arming
    // keep_en is taken at the falling edge, so the keepers arm only between
    // accesses and never inside a read that has already started.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) keep_arm <= 1'b0;
        else keep_arm <= keep_en;

    assign keep_n = !(keep_en && keep_arm && acc_rd);

    // data registers, clocked on writes only
    assign data_clk = acc_wr;

    always_ff @(posedge data_clk or negedge rst_n)
        if (!rst_n) d_q <= '0;
        else d_q <= d;

    // output register, closed by the end of a read
    always_ff @(negedge acc_rd or negedge rst_n)
        if (!rst_n) dout <= '0;
        else dout <= rd;

endmodule
