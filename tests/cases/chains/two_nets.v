// Chain with an extra pin on the nets of two stages.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1, n2, e1;

    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(n1), .B(hi), .Y(n2));
    INVx2    s3 (.A(n2), .Y(out));
    NAND2xp5 x1 (.A(n1), .B(n2), .Y(e1));

endmodule
