// A port that drives a flip-flop, whose edges do not follow the port's through an inversion
module flop_driver (clk, hold, a_x, y_0);
  input clk;
  input hold;
  input a_x;
  output y_0;

  wire n_x;

  sg13g2_dfrbp_1 drv (.CLK(clk), .D(a_x), .RESET_B(hold), .Q(n_x), .Q_N());
  sg13g2_inv_1 l_0 (.A(n_x), .Y(y_0));
endmodule
