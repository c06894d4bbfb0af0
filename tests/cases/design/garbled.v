// Register whose connection list lost a comma
module garbled (clk, rst_n, din, dout);
  input clk;
  input rst_n;
  input din;
  output dout;

  sg13g2_dfrbp_1 r1 (.CLK(clk) .D(din), .RESET_B(rst_n), .Q(dout), .Q_N());
endmodule
