// Timed path: nand3_x1 B, nor2_x2 B, aoi21_x1 A1, mux2_x1 A0

module path_nand_b (din, dout);
  input din;
  output dout;
  wire n1, n2, n3;

  nand3_x1 u1 (.A(1'b1), .B(din), .C(1'b1), .Y(n1));
  nor2_x2 u2 (.A(1'b0), .B(n1), .Y(n2));
  aoi21_x1 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .Y(n3));
  mux2_x1 u4 (.A0(n3), .A1(1'b0), .S(1'b0), .Y(dout));
endmodule
