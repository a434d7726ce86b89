module buffers (
    input  wire a,
    input  wire b,
    output wire x0,
    output wire x1,
    output wire y
);

    assign x0 = a;
    assign x1 = a;
    assign y = b;

endmodule
