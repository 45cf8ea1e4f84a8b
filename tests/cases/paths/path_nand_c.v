// Timed path: nand3_x1 C, aoi21_x1 A2, mux2_x1 A1, inv_x1

module path_nand_c (din, dout);
  input din;
  output dout;
  wire n1, n2, n3;

  nand3_x1 u1 (.A(1'b1), .B(1'b1), .C(din), .Y(n1));
  aoi21_x1 u2 (.A1(1'b1), .A2(n1), .B1(1'b0), .Y(n2));
  mux2_x1 u3 (.A0(1'b0), .A1(n2), .S(1'b1), .Y(n3));
  inv_x1 u4 (.A(n3), .Y(dout));
endmodule
