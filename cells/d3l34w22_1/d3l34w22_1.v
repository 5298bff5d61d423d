// ==========================================================================
//  d3l34w22_1.v : d3l34w22_1, Y = AB + (A + B)(C + D) (D3L gate)
// ==========================================================================
`timescale 1ns / 1ps

module d3l34w22_1 (
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign Y = (A & B) | ((A | B) & (C | D));

endmodule
