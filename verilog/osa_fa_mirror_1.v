// osa_fa_mirror_1: mirror full adder, functional model

`timescale 1ns / 1ps

`celldefine
module osa_fa_mirror_1 (
    COUT,
    S,
    A,
    B,
    CIN
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output COUT;
    output S;
    input A;
    input B;
    input CIN;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif

    assign COUT = (A & B) | (CIN & (A | B));
    assign S = A ^ B ^ CIN;
endmodule
`endcelldefine
