// Timed-path design of the sample cells (plan, Timed paths): the pipeline of designs/pipeline.v with its clock and its
// data input each driven through two sg13g2_inv_1, so that every register pin is driven by a cell. Four
// sg13g2_dfrbp_1 in a row, joined by chains of 1, 3 and 7 sg13g2_inv_1, with the second register's Q also driving
// four inverters.
module pipeline_buffered (clk, rst_n, din, dout);
  input clk;
  input rst_n;
  input din;
  output dout;

  wire clk_1, clk_b, din_1, din_b;
  wire q1, q2, q3;
  wire d2, d3, d4;
  wire c3_1, c3_2;
  wire c7_1, c7_2, c7_3, c7_4, c7_5, c7_6;
  wire f_0, f_1, f_2, f_3;

  sg13g2_inv_1 b_clk0 (.A(clk), .Y(clk_1));
  sg13g2_inv_1 b_clk1 (.A(clk_1), .Y(clk_b));
  sg13g2_inv_1 b_din0 (.A(din), .Y(din_1));
  sg13g2_inv_1 b_din1 (.A(din_1), .Y(din_b));

  sg13g2_dfrbp_1 r1 (.CLK(clk_b), .D(din_b), .RESET_B(rst_n), .Q(q1), .Q_N());

  sg13g2_inv_1 c1_0 (.A(q1), .Y(d2));

  sg13g2_dfrbp_1 r2 (.CLK(clk_b), .D(d2), .RESET_B(rst_n), .Q(q2), .Q_N());

  sg13g2_inv_1 c3_0 (.A(q2), .Y(c3_1));
  sg13g2_inv_1 c3_1i (.A(c3_1), .Y(c3_2));
  sg13g2_inv_1 c3_2i (.A(c3_2), .Y(d3));

  sg13g2_inv_1 f0 (.A(q2), .Y(f_0));
  sg13g2_inv_1 f1 (.A(q2), .Y(f_1));
  sg13g2_inv_1 f2 (.A(q2), .Y(f_2));
  sg13g2_inv_1 f3 (.A(q2), .Y(f_3));

  sg13g2_dfrbp_1 r3 (.CLK(clk_b), .D(d3), .RESET_B(rst_n), .Q(q3), .Q_N());

  sg13g2_inv_1 c7_0 (.A(q3), .Y(c7_1));
  sg13g2_inv_1 c7_1i (.A(c7_1), .Y(c7_2));
  sg13g2_inv_1 c7_2i (.A(c7_2), .Y(c7_3));
  sg13g2_inv_1 c7_3i (.A(c7_3), .Y(c7_4));
  sg13g2_inv_1 c7_4i (.A(c7_4), .Y(c7_5));
  sg13g2_inv_1 c7_5i (.A(c7_5), .Y(c7_6));
  sg13g2_inv_1 c7_6i (.A(c7_6), .Y(d4));

  sg13g2_dfrbp_1 r4 (.CLK(clk_b), .D(d4), .RESET_B(rst_n), .Q(dout), .Q_N());
endmodule
