// Kit cell that cells.toml does not describe
module unknown_cell (a, b, y);
  input a;
  input b;
  output y;

  sg13g2_xor2_1 x0 (.A(a), .B(b), .X(y));
endmodule
