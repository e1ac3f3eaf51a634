// Chain of seven stages through INVx2, NAND2xp5 and XOR2xp5, each net loaded by one or six pins besides the next stage.
module chain_three (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1, n2, n3, n4, n5, n6;
    wire e2, e3, e5, e6;
    wire f1, f2, f3, g1, g2, g3;

    // PATH
    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(n1), .B(hi), .Y(n2));
    XOR2xp5  s3 (.A(n2), .B(lo), .Y(n3));
    INVx2    s4 (.A(n3), .Y(n4));
    XOR2xp5  s5 (.A(hi), .B(n4), .Y(n5));
    NAND2xp5 s6 (.A(hi), .B(n5), .Y(n6));
    INVx2    s7 (.A(n6), .Y(out));

    // ONE MORE PIN ON EACH NET
    NAND2xp5 x2 (.A(hi), .B(n2), .Y(e2));
    NAND2xp5 x3 (.A(hi), .B(n3), .Y(e3));
    NAND2xp5 x5 (.A(hi), .B(n5), .Y(e5));
    NAND2xp5 x6 (.A(hi), .B(n6), .Y(e6));

    // SIX MORE PINS ON THE FOURTH STAGE'S NET
    INVx2    f1i (.A(n4), .Y(f1));
    INVx2    f2i (.A(n4), .Y(f2));
    INVx2    f3i (.A(n4), .Y(f3));
    NAND2xp5 g1i (.A(n4), .B(hi), .Y(g1));
    NAND2xp5 g2i (.A(n4), .B(hi), .Y(g2));
    NAND2xp5 g3i (.A(n4), .B(hi), .Y(g3));

endmodule
