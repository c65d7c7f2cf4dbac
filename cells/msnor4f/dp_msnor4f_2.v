// dp_msnor4f_2: written by `python -m dense_pulse.verilog` from lib/dense_pulse__tt_025C_1v80.lib; do not edit.

`ifndef DP_MSNOR4F_2_V
`define DP_MSNOR4F_2_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module dp_msnor4f_2 (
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
        (A => Y) = (0.0778, 0.0778);
        (B => Y) = (0.0777, 0.0777);
        (C => Y) = (0.0749, 0.0749);
        (CLK => Y) = (0.4647, 0.0697);
        (D => Y) = (0.0690, 0.0690);
        $setup(negedge A, posedge CLK, -0.0440);
        $setup(negedge B, posedge CLK, -0.0324);
        $setup(negedge C, posedge CLK, -0.0208);
        $setup(negedge D, posedge CLK, -0.0092);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_MSNOR4F_2_V
