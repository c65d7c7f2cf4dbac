// dp_msnand4_1: written by `python -m dense_pulse.verilog` from lib/dense_pulse__tt_025C_1v80.lib; do not edit.

`ifndef DP_MSNAND4_1_V
`define DP_MSNAND4_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module dp_msnand4_1 (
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

    // x unless VPWR and VGND are good, as hd's pwrgood primitive gives
    wire power_good = (VPWR === 1'b1 && VGND === 1'b0);
    assign Y = power_good ? (CLK & ~(A & B & C & D)) : 1'bx;

    specify
        (A => Y) = (0.1274, 0.1274);
        (B => Y) = (0.1321, 0.1321);
        (C => Y) = (0.1363, 0.1363);
        (CLK => Y) = (0.1571, 0.1571);
        (D => Y) = (0.1398, 0.1398);
        $setup(posedge A, posedge CLK, -0.1020);
        $setup(posedge B, posedge CLK, -0.1135);
        $setup(posedge C, posedge CLK, -0.1135);
        $setup(posedge D, posedge CLK, -0.1135);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_MSNAND4_1_V
