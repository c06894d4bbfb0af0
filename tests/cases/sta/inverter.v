// One inverter between two ports
module inverter (clk, a, y);
  input clk;
  input a;
  output y;

  sg13g2_inv_1 i1 (.A(a), .Y(y));
endmodule
