// dp_pe4di_1: written by `python -m dense_pulse.verilog` from lib/dense_pulse__tt_025C_1v80.lib; do not edit.

`ifndef DP_PE4DI_1_V
`define DP_PE4DI_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module dp_pe4di_1 (
    EP0 ,
    EP1 ,
    EP2 ,
    EP3 ,
    D0  ,
    D1  ,
    D2  ,
    D3  ,
    N   ,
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

    output EP0 ;
    output EP1 ;
    output EP2 ;
    output EP3 ;
    input  D0  ;
    input  D1  ;
    input  D2  ;
    input  D3  ;
    input  N   ;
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
    assign EP0 = power_good ? (CLK & D0 & ~N) : 1'bx;
    assign EP1 = power_good ? (CLK & D1 & ~D0 & ~N) : 1'bx;
    assign EP2 = power_good ? (CLK & D2 & ~D0 & ~D1 & ~N) : 1'bx;
    assign EP3 = power_good ? (CLK & D3 & ~D0 & ~D1 & ~D2 & ~N) : 1'bx;

    specify
        (CLK => EP0) = (0.2619, 0.2539);
        (CLK => EP1) = (0.3132, 0.3012);
        (CLK => EP2) = (0.3940, 0.3561);
        (CLK => EP3) = (0.4322, 0.3471);
        (D0 => EP0) = (0.2705, 0.2705);
        (D1 => EP1) = (0.3035, 0.3035);
        (D2 => EP2) = (0.3551, 0.3551);
        (D3 => EP3) = (0.3630, 0.3630);
        (N => EP0) = (0.2279, 0.0875);
        (N => EP1) = (0.2334, 0.0880);
        (N => EP2) = (0.2354, 0.0880);
        (N => EP3) = (0.2389, 0.0875);
        $setup(posedge D0, posedge CLK, 0.3036);
        $setup(negedge D0, posedge CLK, -0.1135);
        $setup(posedge D1, posedge CLK, 0.2805);
        $setup(negedge D1, posedge CLK, -0.1483);
        $setup(posedge D2, posedge CLK, 0.2921);
        $setup(negedge D2, posedge CLK, -0.1599);
        $setup(negedge D3, posedge CLK, -0.1831);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif  // DP_PE4DI_1_V
