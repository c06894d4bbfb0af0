// Timed-path design of the sample cells (plan, Timed paths): four sg13g2_dfrbp_1 in a row, joined by chains of
// 1, 3 and 7 sg13g2_inv_1, with the second register's Q also driving four inverters. Every chain holds an odd count
// of inverters, so that each register's D is the inverse of the Q before it.
module pipeline (clk, rst_n, din, dout);
  input clk;
  input rst_n;
  input din;
  output dout;

  wire q1, q2, q3;
  wire d2, d3, d4;
  wire c3_1, c3_2;
  wire c7_1, c7_2, c7_3, c7_4, c7_5, c7_6;
  wire f_0, f_1, f_2, f_3;

  sg13g2_dfrbp_1 r1 (.CLK(clk), .D(din), .RESET_B(rst_n), .Q(q1), .Q_N());

  sg13g2_inv_1 c1_0 (.A(q1), .Y(d2));

  sg13g2_dfrbp_1 r2 (.CLK(clk), .D(d2), .RESET_B(rst_n), .Q(q2), .Q_N());

  sg13g2_inv_1 c3_0 (.A(q2), .Y(c3_1));
  sg13g2_inv_1 c3_1i (.A(c3_1), .Y(c3_2));
  sg13g2_inv_1 c3_2i (.A(c3_2), .Y(d3));

  sg13g2_inv_1 f0 (.A(q2), .Y(f_0));
  sg13g2_inv_1 f1 (.A(q2), .Y(f_1));
  sg13g2_inv_1 f2 (.A(q2), .Y(f_2));
  sg13g2_inv_1 f3 (.A(q2), .Y(f_3));

  sg13g2_dfrbp_1 r3 (.CLK(clk), .D(d3), .RESET_B(rst_n), .Q(q3), .Q_N());

  sg13g2_inv_1 c7_0 (.A(q3), .Y(c7_1));
  sg13g2_inv_1 c7_1i (.A(c7_1), .Y(c7_2));
  sg13g2_inv_1 c7_2i (.A(c7_2), .Y(c7_3));
  sg13g2_inv_1 c7_3i (.A(c7_3), .Y(c7_4));
  sg13g2_inv_1 c7_4i (.A(c7_4), .Y(c7_5));
  sg13g2_inv_1 c7_5i (.A(c7_5), .Y(c7_6));
  sg13g2_inv_1 c7_6i (.A(c7_6), .Y(d4));

  sg13g2_dfrbp_1 r4 (.CLK(clk), .D(d4), .RESET_B(rst_n), .Q(dout), .Q_N());
endmodule
