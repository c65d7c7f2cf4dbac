// dp_tspcdff_1: written by `python -m dense_pulse.verilog` from lib/dense_pulse__tt_025C_1v80.lib; do not edit.

`ifndef DP_TSPCDFF_1_V
`define DP_TSPCDFF_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module dp_tspcdff_1 (
    Q   ,
    CLK ,
`ifdef USE_POWER_PINS
    D   ,
    VPWR,
    VGND,
    VPB ,
    VNB 
`else
    D   
`endif
);

    output Q   ;
    input  CLK ;
    input  D   ;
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

    reg IQ;
    always @(posedge CLK) IQ <= D;

    assign Q = power_good ? (IQ) : 1'bx;

    specify
        (posedge CLK => (Q +: D)) = (0.2624, 0.2088);
        $setuphold(posedge CLK, posedge D, 0.0255, 0.0835);
        $setuphold(posedge CLK, negedge D, 0.5238, -0.3453);
        $width(posedge CLK, 0.8333);
        $width(negedge CLK, 0.8333);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_TSPCDFF_1_V
