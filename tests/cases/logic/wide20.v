// A chain of 20 NAND gates, each enabled by its own side bit.
module wide20(a, side, y);
  input a;
  input [19:0] side;
  output y;
  wire [19:0] chain;
  NAND2xp5_ASAP7_75t_R u0 (.A(a), .B(side[0]), .Y(chain[0]));
  NAND2xp5_ASAP7_75t_R u1 (.A(chain[0]), .B(side[1]), .Y(chain[1]));
  NAND2xp5_ASAP7_75t_R u2 (.A(chain[1]), .B(side[2]), .Y(chain[2]));
  NAND2xp5_ASAP7_75t_R u3 (.A(chain[2]), .B(side[3]), .Y(chain[3]));
  NAND2xp5_ASAP7_75t_R u4 (.A(chain[3]), .B(side[4]), .Y(chain[4]));
  NAND2xp5_ASAP7_75t_R u5 (.A(chain[4]), .B(side[5]), .Y(chain[5]));
  NAND2xp5_ASAP7_75t_R u6 (.A(chain[5]), .B(side[6]), .Y(chain[6]));
  NAND2xp5_ASAP7_75t_R u7 (.A(chain[6]), .B(side[7]), .Y(chain[7]));
  NAND2xp5_ASAP7_75t_R u8 (.A(chain[7]), .B(side[8]), .Y(chain[8]));
  NAND2xp5_ASAP7_75t_R u9 (.A(chain[8]), .B(side[9]), .Y(chain[9]));
  NAND2xp5_ASAP7_75t_R u10 (.A(chain[9]), .B(side[10]), .Y(chain[10]));
  NAND2xp5_ASAP7_75t_R u11 (.A(chain[10]), .B(side[11]), .Y(chain[11]));
  NAND2xp5_ASAP7_75t_R u12 (.A(chain[11]), .B(side[12]), .Y(chain[12]));
  NAND2xp5_ASAP7_75t_R u13 (.A(chain[12]), .B(side[13]), .Y(chain[13]));
  NAND2xp5_ASAP7_75t_R u14 (.A(chain[13]), .B(side[14]), .Y(chain[14]));
  NAND2xp5_ASAP7_75t_R u15 (.A(chain[14]), .B(side[15]), .Y(chain[15]));
  NAND2xp5_ASAP7_75t_R u16 (.A(chain[15]), .B(side[16]), .Y(chain[16]));
  NAND2xp5_ASAP7_75t_R u17 (.A(chain[16]), .B(side[17]), .Y(chain[17]));
  NAND2xp5_ASAP7_75t_R u18 (.A(chain[17]), .B(side[18]), .Y(chain[18]));
  NAND2xp5_ASAP7_75t_R u19 (.A(chain[18]), .B(side[19]), .Y(chain[19]));
  INVx2_ASAP7_75t_R u20 (.A(chain[19]), .Y(y));
endmodule
