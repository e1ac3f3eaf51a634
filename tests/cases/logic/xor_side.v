// An XOR whose sense follows its side input, feeding a majority gate.
module xor_side(a, b, c, y, w);
  input a;
  input b;
  input c;
  output y;
  output w;
  XOR2xp5_ASAP7_75t_R u1 (.A(a), .B(c), .Y(y));
  MAJIxp5_ASAP7_75t_R u2 (.A(y), .B(b), .C(c), .Y(w));
endmodule
