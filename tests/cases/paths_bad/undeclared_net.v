// Refused: n1 is used but never declared

module undeclared_net (din, dout);
  input din;
  output dout;

  inv_x1 u1 (.A(din), .Y(n1));
  inv_x1 u2 (.A(n1), .Y(dout));
endmodule
