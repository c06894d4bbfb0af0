// A driven net with two kinds of load pin
module mixed_loads (clk, hold, a_x, y_0);
  input clk;
  input hold;
  input a_x;
  output y_0;

  wire n_x;

  sg13g2_inv_1 drv (.A(a_x), .Y(n_x));
  sg13g2_inv_1 l_0 (.A(n_x), .Y(y_0));
  sg13g2_dfrbp_1 l_1 (.CLK(clk), .D(n_x), .RESET_B(hold), .Q(), .Q_N());
endmodule
