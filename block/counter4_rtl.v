// ---------------------------------------------------------------------------------------------------------------
// counter4_rtl.v                       behavioural model of the counter and snapshot latch
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_rtl (
    input            CLK,
    input            SNAP,
    output reg [3:0] count
);

    // The block has no reset, so the testbench loads state at the start.
    reg [3:0] state;

    // ---- counter ----------------------------------------------------------------------------------------------

    always @(posedge CLK)
        state <= state + 4'd1;

    // ---- snapshot latch ---------------------------------------------------------------------------------------

    always @*
        if (SNAP)
            count = state;

endmodule
