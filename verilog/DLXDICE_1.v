// ---------------------------------------------------------------------------------------------------------------
// DLXDICE_1.v                          DLXDICE_1, generated from python -m woks.verilog and woks__tt_025C_3v30.lib
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module DLXDICE_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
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

    specify
        (D => Q) = (0.503, 0.604);
        (posedge GATE => (Q +: D)) = (0.401, 0.407);
        $setup(posedge D, negedge GATE, 0.466);
        $setup(negedge D, negedge GATE, 0.554);
        $hold(negedge GATE, posedge D, -0.427);
        $hold(negedge GATE, negedge D, -0.510);
        $width(posedge GATE, 0.381);
    endspecify

endmodule
