// Timed path: inv_x1, nand3_x1 A, nor2_x2 A, inv_x4

module path_inv_nor (din, dout);
  input din;
  output dout;
  wire n1, n2, n3;

  inv_x1 u1 (.A(din), .Y(n1));
  nand3_x1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  nor2_x2 u3 (.A(n2), .B(1'b0), .Y(n3));
  inv_x4 u4 (.A(n3), .Y(dout));
endmodule
