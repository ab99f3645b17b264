// four flip-flops on one clock net, for the clock-net report's tests
module shift4 (
    input  wire       clk,
    input  wire       d,
    output reg  [3:0] q
);
    always @(posedge clk)
        q <= {q[2:0], d};
endmodule
