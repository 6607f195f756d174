// ring_clamps core: an 8-bit counter with enable and synchronous reset; the top four
// bits leave the chip. Small on purpose: the block exists to exercise the pad ring.
module ring_counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    output wire [3:0] q
);
    reg [7:0] cnt;
    always @(posedge clk) begin
        if (!rst_n)   cnt <= 8'd0;
        else if (en)  cnt <= cnt + 8'd1;
    end
    assign q = cnt[7:4];
endmodule
