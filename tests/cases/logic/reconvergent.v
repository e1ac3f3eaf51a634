// Input a reaches u4 through u1 and through u3.
module reconvergent(a, b, c, d, y);
  input a;
  input b;
  input c;
  input d;
  output y;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  NAND2xp5_ASAP7_75t_R u1 (.A(a), .B(b), .Y(n1));
  INVx2_ASAP7_75t_R u2 (.A(c), .Y(n2));
  NAND2xp5_ASAP7_75t_R u3 (.A(a), .B(n2), .Y(n3));
  NAND2xp5_ASAP7_75t_R u4 (.A(n1), .B(n3), .Y(n4));
  NAND2xp5_ASAP7_75t_R u5 (
    .A(n4),
    .B(d),
    .Y(n5)
  );
  INVx2_ASAP7_75t_R u6 (.A(n5), .Y(y));
endmodule
