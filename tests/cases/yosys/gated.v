module gated (
    input  wire       clk,
    input  wire       enable,
    input  wire [3:0] d,
    input  wire       g,
    input  wire       l,
    output reg  [3:0] held,
    output reg        q
);

    // four registers on one enable
    always @(posedge clk)
        if (enable)
            held <= d;

    // transparent while g is high
    always @*
        if (g)
            q = l;

endmodule
