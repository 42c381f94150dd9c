// ---------------------------------------------------------------------------------------------------------------
// INV_1.v                              INV_1, generated from python -m woks.verilog and woks__tt_025C_3v30.lib
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module INV_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output Y
);

    assign Y = ~A;

    specify
        (A => Y) = (0.145, 0.152);
    endspecify

endmodule
