/* Test input for tests/test_mapping_bench.py, written in the style of Yosys write_verilog -noexpr */

module sample_mapped(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output [2:0] y;
  wire [2:0] y;
  wire _0_;
  nand2_x1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  inv_x1 _2_ (
    .A(_0_),
    .Y(y[0])
  );
  assign y[1] = 1'h0;
  assign { y[2] } = { b };
endmodule
