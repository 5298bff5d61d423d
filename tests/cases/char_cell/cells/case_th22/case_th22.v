// ==========================================================================
//  case_th22.v : a C-element for the statetable check of char
// ==========================================================================
`timescale 1ns / 1ps

primitive case_th22_state (Y, A, B);
    output Y;
    reg    Y;
    input  A, B;
    table
    //  A  B  : Y : Y+
        0  0  : ? : 0 ;
        1  1  : ? : 1 ;
        0  1  : ? : - ;
        1  0  : ? : - ;
        0  x  : 0 : - ;
        x  0  : 0 : - ;
        1  x  : 1 : - ;
        x  1  : 1 : - ;
    endtable
endprimitive

module case_th22 (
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

    case_th22_state state (Y, A, B);

endmodule
