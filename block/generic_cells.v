// behavioural twins of the modules of block/sutrack_cells.v, for the kit's
// libraries

module reset_select16 (
    input  wire        rst,
    input  wire [15:0] seed,
    input  wire [15:0] shifted,
    output wire [15:0] next
);
    assign next = rst ? seed : shifted;
endmodule
