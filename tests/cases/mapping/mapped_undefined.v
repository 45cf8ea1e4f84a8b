/* Test input for tests/test_mapping_bench.py: an output tied to x */

module sample_mapped(a, y);
  input a;
  wire a;
  output [1:0] y;
  wire [1:0] y;
  inv_x1 _0_ (
    .A(a),
    .Y(y[0])
  );
  assign y[1] = 1'hx;
endmodule
