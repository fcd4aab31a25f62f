module tiny_logic (
    input  logic       clk,
    input  logic [1:0] sel,   // select, bit 0 first
    output logic       hit,
    output logic [1:0] q
);
    assign hit = sel[0] & sel[1];
    always_ff @(posedge clk) q <= sel;
endmodule
