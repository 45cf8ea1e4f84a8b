// Test model of nand2_x1 in mapping_cells.lib, written for tests/test_mapping_bench.py
`timescale 1ns/1ps
`default_nettype none

`celldefine
module nand2_x1 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  A;
    input  B;
    output Y;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    assign Y = ~(A & B);

    specify
        (A => Y) = (0.080, 0.085);
        (B => Y) = (0.084, 0.089);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
