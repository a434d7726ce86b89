module sample_registers (
    input  wire       clk,
    input  wire       reset_n,
    input  wire [1:0] d,
    input  wire       a,
    output reg        cleared,
    output reg        plain,
    output wire       x0,
    output wire       x1
);

    // asynchronous active-low reset
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            cleared <= 1'b0;
        else
            cleared <= d[0];

    always @(posedge clk)
        plain <= d[1];

    // one input to two outputs
    assign x0 = a;
    assign x1 = a;

endmodule
