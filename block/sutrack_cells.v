// sutrack cells that synthesis does not pick on its own, placed in the
// accumulator so that its routed check sees every row cell; the kit twins
// read block/generic_cells.v instead

// ABC maps this block without AOI22_X1, whose stacked pFETs make it slow,
// so the LFSR's reset select is AOI22_X1 with INV_X1 on each bit
module reset_select16 (
    input  wire        rst,
    input  wire [15:0] seed,
    input  wire [15:0] shifted,
    output wire [15:0] next
);
    wire run;

    INV_X1 invert (.A(rst), .Y(run));

    genvar bit;
    generate
        for (bit = 0; bit < 16; bit = bit + 1) begin : select
            wire low;
            AOI22_X1 pick (.A1(rst), .A2(seed[bit]), .B1(run), .B2(shifted[bit]), .Y(low));
            INV_X1 drive (.A(low), .Y(next[bit]));
        end
    endgenerate
endmodule
