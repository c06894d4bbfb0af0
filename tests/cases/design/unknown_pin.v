// Inverter connected by a pin that it does not have
module unknown_pin (a, y);
  input a;
  output y;

  sg13g2_inv_1 i0 (.A(a), .Z(y));
endmodule
