// Refused: input C of nand3_x1 left empty

module unconnected_input (din, dout);
  input din;
  output dout;

  nand3_x1 u1 (.A(din), .B(1'b1), .C(), .Y(dout));
endmodule
