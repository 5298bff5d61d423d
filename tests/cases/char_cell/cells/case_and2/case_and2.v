// ==========================================================================
//  case_and2.v : a two-input AND for the function check of char
// ==========================================================================
`timescale 1ns / 1ps

module case_and2 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`else
    // no supply ports
`endif
);

    and (Y, A, B);

endmodule
