// ---------------------------------------------------------------------------------------------------------------
// counter4_rtl.v                       behavioural model of the vote and snapshot latch
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_rtl (
    input      [3:0] copy_a,
    input      [3:0] copy_b,
    input      [3:0] copy_c,
    input            SNAP,
    output reg [3:0] count
);

    // ---- vote -------------------------------------------------------------------------------------------------

    wire [3:0] majority = (copy_a & copy_b) | (copy_b & copy_c) | (copy_c & copy_a);

    // ---- snapshot latch ---------------------------------------------------------------------------------------

    always @*
        if (SNAP)
            count = majority;

endmodule
