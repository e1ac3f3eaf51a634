// Chain whose second stage takes the input port on both pins.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1;

    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(n1), .B(in), .Y(out));

endmodule
