// Chain whose second and third stages drive each other.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1, n2, n3;

    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(n1), .B(n3), .Y(n2));
    INVx2    s3 (.A(n2), .Y(n3));
    INVx2    s4 (.A(n3), .Y(out));

endmodule
