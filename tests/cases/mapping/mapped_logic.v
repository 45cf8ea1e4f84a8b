/* Test input for tests/test_mapping_bench.py: an assign that computes logic */

module sample_mapped(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  assign y = a & b;
endmodule
