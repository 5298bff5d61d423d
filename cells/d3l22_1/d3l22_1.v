// ==========================================================================
//  d3l22_1.v : d3l22_1, Y = A B (D3L gate, no hysteresis)
// ==========================================================================
`timescale 1ns / 1ps

module d3l22_1 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    and (Y, A, B);

endmodule
