// ---------------------------------------------------------------------------------------------------------------
// counter4_rtl.v                       behavioural model of the vote stage
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_rtl (
    input  [3:0] copy_a,
    input  [3:0] copy_b,
    input  [3:0] copy_c,
    output [3:0] count
);

    assign count = (copy_a & copy_b) | (copy_b & copy_c) | (copy_c & copy_a);

endmodule
