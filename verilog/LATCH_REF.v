// ---------------------------------------------------------------------------------------------------------------
// LATCH_REF.v                          LATCH_REF, generated from python -m woks.verilog
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module LATCH_REF (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR,
`endif
    input  D,
    input  GATE,
    output Q
);

    reg IQ;

    always @*
        if (GATE)
            IQ = D;

    assign Q = IQ;

endmodule
