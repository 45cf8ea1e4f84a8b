// Timed path: inv_x4 into a net of three inputs, aoi21_x1 B1, mux2_x1 S

module path_fanout (din, dout);
  input din;
  output dout;
  wire n1, n2, open1, open2;

  inv_x4 u1 (.A(din), .Y(n1));
  aoi21_x1 u2 (.A1(1'b0), .A2(1'b0), .B1(n1), .Y(n2));
  inv_x1 u3 (.A(n1), .Y(open1));
  nand3_x1 u4 (.A(n1), .B(1'b1), .C(1'b1), .Y(open2));
  mux2_x1 u5 (.A0(1'b0), .A1(1'b1), .S(n2), .Y(dout));
endmodule
