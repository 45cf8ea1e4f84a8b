// Test model of mux2_x1 in mapping_cells.lib, written for tests/test_mapping_bench.py
`timescale 1ns/1ps
`default_nettype none

`celldefine
module mux2_x1 (
    A0,
    A1,
    S,
    Y
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input  A0;
    input  A1;
    input  S;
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

    assign Y = S ? A1 : A0;

    specify
        (A0 => Y) = (0.130, 0.135);
        (A1 => Y) = (0.130, 0.135);
        (S => Y) = (0.145, 0.150);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
