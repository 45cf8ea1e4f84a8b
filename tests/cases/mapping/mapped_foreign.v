/* Test input for tests/test_mapping_bench.py: a netlist with a cell from no library and a Yosys gate */

module sample_mapped(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  nokit_and2 _0_ (
    .A(a),
    .B(b),
    .Y(y[0])
  );
  \$_NOT_  _1_ (
    .A(a),
    .Y(y[1])
  );
endmodule
