// Chain of thirteen stages through the six functions, each net loaded by one or nine pins besides the next stage.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12;
    wire e2, e3, e4, e5, e6, e8, e9, e10, e11, e12;
    wire f1, f2, f3, g1, g2, g3, h1, h2, h3;

    // PATH
    INVx2    s1  (.A(in),  .Y(n1));
    NAND2xp5 s2  (.A(n1),  .B(hi), .Y(n2));
    NOR3xp33 s3  (.A(lo),  .B(n2), .C(lo), .Y(n3));
    AOI21xp5 s4  (.A1(n3), .A2(hi), .B(lo), .Y(n4));
    XOR2xp5  s5  (.A(n4),  .B(lo), .Y(n5));
    MAJIxp5  s6  (.A(n5),  .B(hi), .C(lo), .Y(n6));
    INVx2    s7  (.A(n6),  .Y(n7));
    XOR2xp5  s8  (.A(hi),  .B(n7), .Y(n8));
    AOI21xp5 s9  (.A1(lo), .A2(hi), .B(n8), .Y(n9));
    MAJIxp5  s10 (.A(lo),  .B(hi), .C(n9), .Y(n10));
    NAND2xp5 s11 (.A(hi),  .B(n10), .Y(n11));
    NOR3xp33 s12 (.A(lo),  .B(lo), .C(n11), .Y(n12));
    INVx2    s13 (.A(n12), .Y(out));

    // ONE MORE PIN ON EACH NET
    NAND2xp5 x2  (.A(hi), .B(n2),  .Y(e2));
    NAND2xp5 x3  (.A(hi), .B(n3),  .Y(e3));
    NAND2xp5 x4  (.A(hi), .B(n4),  .Y(e4));
    NAND2xp5 x5  (.A(hi), .B(n5),  .Y(e5));
    NAND2xp5 x6  (.A(hi), .B(n6),  .Y(e6));
    NAND2xp5 x8  (.A(hi), .B(n8),  .Y(e8));
    NAND2xp5 x9  (.A(hi), .B(n9),  .Y(e9));
    NAND2xp5 x10 (.A(hi), .B(n10), .Y(e10));
    NAND2xp5 x11 (.A(hi), .B(n11), .Y(e11));
    NAND2xp5 x12 (.A(hi), .B(n12), .Y(e12));

    // NINE MORE PINS ON THE SEVENTH STAGE'S NET
    INVx2    f1i (.A(n7), .Y(f1));
    INVx2    f2i (.A(n7), .Y(f2));
    INVx2    f3i (.A(n7), .Y(f3));
    NAND2xp5 g1i (.A(n7), .B(hi), .Y(g1));
    NAND2xp5 g2i (.A(n7), .B(hi), .Y(g2));
    NAND2xp5 g3i (.A(n7), .B(hi), .Y(g3));
    MAJIxp5  h1i (.A(hi), .B(n7), .C(lo), .Y(h1));
    MAJIxp5  h2i (.A(hi), .B(n7), .C(lo), .Y(h2));
    MAJIxp5  h3i (.A(hi), .B(n7), .C(lo), .Y(h3));

endmodule
