// Refused: an instance connected by position

module garbled_line (din, dout);
  input din;
  output dout;
  wire n1;

  inv_x1 u1 (.A(din), .Y(n1));
  inv_x1 u2 (n1, dout);
endmodule
