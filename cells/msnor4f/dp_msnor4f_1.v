// dp_msnor4f_1: footed MS-CMOS NOR4, Y = !(A | B | C | D) while CLK = 1, precharged to 1 while CLK = 0.

`ifndef DP_MSNOR4F_1_V
`define DP_MSNOR4F_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module dp_msnor4f_1 (
    Y   ,
    A   ,
    B   ,
    C   ,
    D   ,
`ifdef USE_POWER_PINS
    CLK ,
    VPWR,
    VGND,
    VPB ,
    VNB
`else
    CLK
`endif
);

    output Y   ;
    input  A   ;
    input  B   ;
    input  C   ;
    input  D   ;
    input  CLK ;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
`endif

    wire nor_out  = ~(A | B | C | D);
    wire eval_out = CLK ? nor_out : 1'b1;

    // x on Y unless VPWR and VGND are good, as hd's pwrgood primitive does
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? eval_out : 1'bx;

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_MSNOR4F_1_V
