// Testbench of dp_tspcdff_1: eight captures, D moving in each low and high phase
`timescale 1ns / 1ps
`default_nettype none

module tb_dp_tspcdff_1;

    reg  D, CLK;
    wire Q;
    integer i;
    integer errors;
    reg [7:0] pattern;
    reg captured;

`ifdef USE_POWER_PINS
    reg VPWR, VGND, VPB, VNB;

    dp_tspcdff_1 dut (.Q(Q), .CLK(CLK), .D(D), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
    dp_tspcdff_1 dut (.Q(Q), .CLK(CLK), .D(D));
`endif

    initial begin
        errors = 0;
        pattern = 8'b10110010;
`ifdef USE_POWER_PINS
        VPWR = 1'b1;
        VGND = 1'b0;
        VPB  = 1'b1;
        VNB  = 1'b0;
`endif
        CLK = 1'b0;
        D = 1'b0;
        #5;
        for (i = 0; i < 8; i = i + 1) begin
            D = pattern[i];
            captured = pattern[i];
            #5 CLK = 1'b1;
            // D moves while CLK is high and must not reach Q
            #2 D = ~pattern[i];
            #3;
            if (Q !== captured) begin
                $display("FAIL capture %0d: Q = %b, expected %b", i, Q, captured);
                errors = errors + 1;
            end
            CLK = 1'b0;
            #5;
            if (Q !== captured) begin
                $display("FAIL hold %0d: Q = %b, expected %b", i, Q, captured);
                errors = errors + 1;
            end
        end
        if (errors == 0)
            $display("PASS 8 captures");
        $finish;
    end

endmodule

`default_nettype wire
