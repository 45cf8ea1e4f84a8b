// Refused: a cell that is not in the library

module unknown_cell (din, dout);
  input din;
  output dout;
  wire n1;

  inv_x1 u1 (.A(din), .Y(n1));
  nokit_inv u2 (.A(n1), .Y(dout));
endmodule
