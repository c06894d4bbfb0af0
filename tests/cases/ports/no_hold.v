// A port design without the port held high
module no_hold (clk, a_x, y_0);
  input clk;
  input a_x;
  output y_0;

  wire n_x;

  sg13g2_inv_1 drv (.A(a_x), .Y(n_x));
  sg13g2_inv_1 l_0 (.A(n_x), .Y(y_0));
endmodule
