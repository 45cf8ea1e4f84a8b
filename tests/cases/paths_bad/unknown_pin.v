// Refused: a pin that nand3_x1 does not have

module unknown_pin (din, dout);
  input din;
  output dout;

  nand3_x1 u1 (.A(din), .B(1'b1), .D(1'b1), .Y(dout));
endmodule
