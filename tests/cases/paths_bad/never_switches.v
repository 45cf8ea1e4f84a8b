// Refused: B of nand3_x1 tied low holds dout high

module never_switches (din, dout);
  input din;
  output dout;
  wire n1;

  inv_x1 u1 (.A(din), .Y(n1));
  nand3_x1 u2 (.A(n1), .B(1'b0), .C(1'b1), .Y(dout));
endmodule
