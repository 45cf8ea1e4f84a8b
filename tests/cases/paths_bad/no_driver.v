// Refused: n2 is read but nothing drives it

module no_driver (din, dout);
  input din;
  output dout;
  wire n1, n2;

  inv_x1 u1 (.A(din), .Y(n1));
  nor2_x2 u2 (.A(n1), .B(n2), .Y(dout));
endmodule
