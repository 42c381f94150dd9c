// ---------------------------------------------------------------------------------------------------------------
// DFFDICE_1.v                          DFFDICE_1, generated from python -m woks.verilog and woks__tt_025C_3v30.lib
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module DFFDICE_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  CLK,
    input  D,
    output Q
);

    reg IQ;

    always @(posedge CLK)
        IQ <= D;

    assign Q = IQ;

    specify
        (posedge CLK => (Q +: D)) = (0.458, 0.465);
        $setup(posedge D, posedge CLK, 0.564);
        $setup(negedge D, posedge CLK, 0.715);
        $hold(posedge CLK, posedge D, -0.253);
        $hold(posedge CLK, negedge D, -0.407);
        $width(posedge CLK, 0.409);
        $width(negedge CLK, 0.593);
    endspecify

endmodule
