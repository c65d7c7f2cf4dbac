// dp_m2nand4_1: written by `python -m dense_pulse.verilog` from lib/dense_pulse__tt_025C_1v80.lib; do not edit.

`ifndef DP_M2NAND4_1_V
`define DP_M2NAND4_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module dp_m2nand4_1 (
    Y0  ,
    Y1  ,
    Y2  ,
    Y3  ,
    L0  ,
    L1  ,
    L2  ,
    L3  ,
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

    output Y0  ;
    output Y1  ;
    output Y2  ;
    output Y3  ;
    input  L0  ;
    input  L1  ;
    input  L2  ;
    input  L3  ;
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
    assign Y0 = power_good ? (CLK & ~L0) : 1'bx;
    assign Y1 = power_good ? (CLK & ~(L0 & L1)) : 1'bx;
    assign Y2 = power_good ? (CLK & ~(L0 & L1 & L2)) : 1'bx;
    assign Y3 = power_good ? (CLK & ~(L0 & L1 & L2 & L3)) : 1'bx;

    specify
        (CLK => Y0) = (0.0749, 0.0749);
        (CLK => Y1) = (0.1495, 0.1495);
        (CLK => Y2) = (0.2061, 0.2061);
        (CLK => Y3) = (0.2391, 0.2391);
        (L0 => Y0) = (0.1239, 0.1239);
        (L0 => Y1) = (0.1272, 0.1272);
        (L0 => Y2) = (0.1287, 0.1287);
        (L0 => Y3) = (0.1302, 0.1302);
        (L1 => Y1) = (0.1290, 0.1290);
        (L1 => Y2) = (0.1300, 0.1300);
        (L1 => Y3) = (0.1312, 0.1312);
        (L2 => Y2) = (0.1311, 0.1311);
        (L2 => Y3) = (0.1324, 0.1324);
        (L3 => Y3) = (0.1370, 0.1370);
        $setup(posedge L0, posedge CLK, -0.1483);
        $setup(posedge L1, posedge CLK, -0.1483);
        $setup(posedge L2, posedge CLK, -0.1599);
        $setup(posedge L3, posedge CLK, -0.1715);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_M2NAND4_1_V
