// Chain with an extra pin on the output of another extra pin.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1, e1, e2;

    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(n1), .B(hi), .Y(out));
    NAND2xp5 x1 (.A(hi), .B(n1), .Y(e1));
    INVx2    x2 (.A(e1), .Y(e2));

endmodule
