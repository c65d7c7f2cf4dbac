// dp_msnor4f_1: written by `python -m dense_pulse.verilog` from lib/dense_pulse__tt_025C_1v80.lib; do not edit.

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

    // x unless VPWR and VGND are good, as hd's pwrgood primitive gives
    wire power_good = (VPWR === 1'b1 && VGND === 1'b0);
    assign Y = power_good ? (~(CLK & (A | B | C | D))) : 1'bx;

    specify
        (A => Y) = (0.1043, 0.1043);
        (B => Y) = (0.1032, 0.1032);
        (C => Y) = (0.0982, 0.0982);
        (CLK => Y) = (0.3153, 0.0953);
        (D => Y) = (0.0874, 0.0874);
        $setup(negedge A, posedge CLK, -0.0904);
        $setup(negedge B, posedge CLK, -0.0788);
        $setup(negedge C, posedge CLK, -0.0556);
        $setup(negedge D, posedge CLK, -0.0324);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_MSNOR4F_1_V
