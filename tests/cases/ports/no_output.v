// An inverter load whose output reaches no port
module no_output (clk, hold, a_x);
  input clk;
  input hold;
  input a_x;

  wire n_x, y_x;

  sg13g2_inv_1 drv (.A(a_x), .Y(n_x));
  sg13g2_inv_1 l_0 (.A(n_x), .Y(y_x));
  sg13g2_inv_1 l_1 (.A(y_x), .Y());
endmodule
