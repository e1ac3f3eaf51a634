// Chain whose last stage takes only the case, so no path reaches the input port.
module chain (in, hi, lo, out);

    input in;
    input hi;
    input lo;
    output out;

    wire n1;

    INVx2    s1 (.A(in), .Y(n1));
    NAND2xp5 s2 (.A(hi), .B(lo), .Y(out));

endmodule
