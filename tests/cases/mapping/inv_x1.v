// Test model of inv_x1 in mapping_cells.lib, written for tests/test_mapping_bench.py
`timescale 1ns/1ps
`default_nettype none

`celldefine
module inv_x1 (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  A;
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

    assign Y = ~A;

    specify
        (A => Y) = (0.070, 0.058);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
