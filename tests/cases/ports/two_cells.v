// A port that drives two cells, which no port path takes
module two_cells (clk, hold, a_x, y_0, y_1);
  input clk;
  input hold;
  input a_x;
  output y_0;
  output y_1;

  sg13g2_inv_1 drv_0 (.A(a_x), .Y(y_0));
  sg13g2_inv_1 drv_1 (.A(a_x), .Y(y_1));
endmodule
