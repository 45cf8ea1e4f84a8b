// Test model of aoi21_x1 in mapping_cells.lib, written for tests/test_mapping_bench.py
`timescale 1ns/1ps
`default_nettype none

`celldefine
module aoi21_x1 (
    A1,
    A2,
    B,
    Y
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  A1;
    input  A2;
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

    assign Y = ~((A1 & A2) | B);

    specify
        (A1 => Y) = (0.123, 0.095);
        (A2 => Y) = (0.127, 0.099);
        (B => Y) = (0.110, 0.070);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
