// Port-path design of the sample cells (plan, Timed paths): each port a_* drives one sg13g2_inv_1, whose output
// drives one or four pins of one kind with no wire. a_d* ends at sg13g2_dfrbp_1 D (CLK held low by clk, RESET_B
// held high by hold), a_r* at sg13g2_dfrbp_1 RESET_B (CLK low, D high), and a_a* at sg13g2_inv_1 A, each load
// inverter's output an open output port.
module ports (clk, hold, a_d1, a_d4, a_r1, a_r4, a_a1, a_a4, y_a1_0, y_a4_0, y_a4_1, y_a4_2, y_a4_3);
  input clk;
  input hold;
  input a_d1;
  input a_d4;
  input a_r1;
  input a_r4;
  input a_a1;
  input a_a4;
  output y_a1_0;
  output y_a4_0;
  output y_a4_1;
  output y_a4_2;
  output y_a4_3;

  wire n_d1, n_d4, n_r1, n_r4, n_a1, n_a4;

  sg13g2_inv_1 drv_d1 (.A(a_d1), .Y(n_d1));
  sg13g2_dfrbp_1 l_d1_0 (.CLK(clk), .D(n_d1), .RESET_B(hold), .Q(), .Q_N());

  sg13g2_inv_1 drv_d4 (.A(a_d4), .Y(n_d4));
  sg13g2_dfrbp_1 l_d4_0 (.CLK(clk), .D(n_d4), .RESET_B(hold), .Q(), .Q_N());
  sg13g2_dfrbp_1 l_d4_1 (.CLK(clk), .D(n_d4), .RESET_B(hold), .Q(), .Q_N());
  sg13g2_dfrbp_1 l_d4_2 (.CLK(clk), .D(n_d4), .RESET_B(hold), .Q(), .Q_N());
  sg13g2_dfrbp_1 l_d4_3 (.CLK(clk), .D(n_d4), .RESET_B(hold), .Q(), .Q_N());

  sg13g2_inv_1 drv_r1 (.A(a_r1), .Y(n_r1));
  sg13g2_dfrbp_1 l_r1_0 (.CLK(clk), .D(hold), .RESET_B(n_r1), .Q(), .Q_N());

  sg13g2_inv_1 drv_r4 (.A(a_r4), .Y(n_r4));
  sg13g2_dfrbp_1 l_r4_0 (.CLK(clk), .D(hold), .RESET_B(n_r4), .Q(), .Q_N());
  sg13g2_dfrbp_1 l_r4_1 (.CLK(clk), .D(hold), .RESET_B(n_r4), .Q(), .Q_N());
  sg13g2_dfrbp_1 l_r4_2 (.CLK(clk), .D(hold), .RESET_B(n_r4), .Q(), .Q_N());
  sg13g2_dfrbp_1 l_r4_3 (.CLK(clk), .D(hold), .RESET_B(n_r4), .Q(), .Q_N());

  sg13g2_inv_1 drv_a1 (.A(a_a1), .Y(n_a1));
  sg13g2_inv_1 l_a1_0 (.A(n_a1), .Y(y_a1_0));

  sg13g2_inv_1 drv_a4 (.A(a_a4), .Y(n_a4));
  sg13g2_inv_1 l_a4_0 (.A(n_a4), .Y(y_a4_0));
  sg13g2_inv_1 l_a4_1 (.A(n_a4), .Y(y_a4_1));
  sg13g2_inv_1 l_a4_2 (.A(n_a4), .Y(y_a4_2));
  sg13g2_inv_1 l_a4_3 (.A(n_a4), .Y(y_a4_3));
endmodule
