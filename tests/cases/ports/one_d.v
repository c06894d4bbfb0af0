// One port path: a_d1 drives one sg13g2_inv_1 into the D pin of one sg13g2_dfrbp_1
module one_d (clk, hold, a_d1);
  input clk;
  input hold;
  input a_d1;

  wire n_d1;

  sg13g2_inv_1 drv_d1 (.A(a_d1), .Y(n_d1));
  sg13g2_dfrbp_1 l_d1_0 (.CLK(clk), .D(n_d1), .RESET_B(hold), .Q(), .Q_N());
endmodule
