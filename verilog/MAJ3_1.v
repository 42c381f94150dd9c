// ---------------------------------------------------------------------------------------------------------------
// MAJ3_1.v                             MAJ3_1, generated from python -m woks.verilog and woks__tt_025C_3v30.lib
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module MAJ3_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    input  B,
    input  C,
    output X
);

    assign X = (((A & B) | (B & C)) | (C & A));

    specify
        (A => X) = (0.343, 0.356);
        (B => X) = (0.382, 0.356);
        (C => X) = (0.338, 0.334);
    endspecify

endmodule
