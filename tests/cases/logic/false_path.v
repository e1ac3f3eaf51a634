/* Two routes from a that no vector sensitises, and one that a vector does. */
module false_path(a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n1, n2, n4;
  INVx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(a), .B(b), .Y(n2));
  NAND2xp5_ASAP7_75t_R u3 (.A(n2), .B(n1), .Y(y));
  INVx2_ASAP7_75t_R u4 (.A(b), .Y(n4));
  NAND2xp5_ASAP7_75t_R u5 (.A(n2), .B(n4), .Y(z));
endmodule
