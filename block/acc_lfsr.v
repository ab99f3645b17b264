// 16-bit maximal-length LFSR (x^16 + x^14 + x^13 + x^11 + 1) and an
// accumulator that adds its word on every enabled cycle; reset is
// synchronous because no sutrack flip-flop has a reset pin, and loads the
// LFSR with the seed that the top module gives it through reset_select16,
// which block/sutrack_cells.v and block/generic_cells.v define

module lfsr16 (
    input  wire        clk,
    input  wire        rst,
    input  wire [15:0] seed,
    output reg  [15:0] word
);
    wire feedback = word[15] ^ word[13] ^ word[12] ^ word[10];
    wire [15:0] next;

    reset_select16 select (.rst(rst), .seed(seed), .shifted({word[14:0], feedback}), .next(next));

    always @(posedge clk)
        word <= next;
endmodule

module accumulator16 (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    input  wire [15:0] addend,
    output reg  [15:0] sum
);
    always @(posedge clk)
        if (rst)
            sum <= 16'h0000;
        else if (en)
            sum <= sum + addend;
endmodule

module acc_lfsr (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    output wire [15:0] sum
);
    wire [15:0] word;

    // the seed is a constant of this module, so synthesis ties it off
    lfsr16 lfsr (.clk(clk), .rst(rst), .seed(16'hace1), .word(word));
    accumulator16 acc (.clk(clk), .rst(rst), .en(en), .addend(word), .sum(sum));
endmodule
