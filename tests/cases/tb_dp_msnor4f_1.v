// Testbench of dp_msnor4f_1: all 32 values of CLK, A, B, C, D against the expected Y
`timescale 1ns / 1ps
`default_nettype none

module tb_dp_msnor4f_1;

    reg  A, B, C, D, CLK;
    wire Y;
    integer i;
    integer errors;
    reg expected;

`ifdef USE_POWER_PINS
    reg VPWR, VGND, VPB, VNB;

    dp_msnor4f_1 dut (.Y(Y), .A(A), .B(B), .C(C), .D(D), .CLK(CLK),
                      .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
    dp_msnor4f_1 dut (.Y(Y), .A(A), .B(B), .C(C), .D(D), .CLK(CLK));
`endif

    initial begin
        errors = 0;
`ifdef USE_POWER_PINS
        VPWR = 1'b1;
        VGND = 1'b0;
        VPB  = 1'b1;
        VNB  = 1'b0;
`endif

        // exhaustive inputs
        for (i = 0; i < 32; i = i + 1) begin
            {CLK, A, B, C, D} = i[4:0];
            #1;
            expected = CLK ? ~(A | B | C | D) : 1'b1;
            if (Y !== expected) begin
                $display("FAIL CLK=%b A=%b B=%b C=%b D=%b: Y=%b, expected %b", CLK, A, B, C, D, Y, expected);
                errors = errors + 1;
            end
        end

`ifdef USE_POWER_PINS
        // unpowered output
        VPWR = 1'b0;
        #1;
        if (Y !== 1'bx) begin
            $display("FAIL VPWR=0: Y=%b, expected x", Y);
            errors = errors + 1;
        end
`endif

        if (errors == 0)
            $display("PASS 32 input combinations");
        else
            $display("FAILED %0d checks", errors);
        $finish;
    end

endmodule

`default_nettype wire
