module flop (
    input  wire clock,
    input  wire a,
    input  wire b,
    output reg  y
);

    always @(posedge clock)
        y <= a ^ b;

endmodule
