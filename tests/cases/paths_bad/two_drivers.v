// Refused: n1 driven by two inverters

module two_drivers (din, dout);
  input din;
  output dout;
  wire n1;

  inv_x1 u1 (.A(din), .Y(n1));
  inv_x4 u2 (.A(din), .Y(n1));
  inv_x1 u3 (.A(n1), .Y(dout));
endmodule
