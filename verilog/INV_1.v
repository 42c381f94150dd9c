// ---------------------------------------------------------------------------------------------------------------
// INV_1.v                              inverter, drive 1
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module INV_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    output Y
);

    assign Y = ~A;

endmodule
