// Chain with an extra pin whose every input is held by the case.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1, e1;

    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(n1), .B(hi), .Y(out));
    NAND2xp5 x1 (.A(hi), .B(lo), .Y(e1));

endmodule
