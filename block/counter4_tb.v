// ---------------------------------------------------------------------------------------------------------------
// counter4_tb.v                        counter4_tmr against its behavioural model
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_tb;

    reg  [3:0] copy_a, copy_b, copy_c;
    wire [3:0] count, expected;

    integer vectors    = 0;
    integer mismatches = 0;
    integer value, copy, mask, word;

    counter4_tmr block (.copy_a(copy_a), .copy_b(copy_b), .copy_c(copy_c), .count(count));
    counter4_rtl model (.copy_a(copy_a), .copy_b(copy_b), .copy_c(copy_c), .count(expected));

    // ---- one vector -------------------------------------------------------------------------------------------

    // The 5 ns wait must exceed the longest path through the cells' specify delays (one MAJ3_1 and two INV_1).
    // A truth of x skips the comparison with the true value.
    task apply(input [3:0] a, input [3:0] b, input [3:0] c, input [3:0] truth);
        begin
            copy_a = a;
            copy_b = b;
            copy_c = c;
            #5;
            vectors = vectors + 1;
            if (count !== expected || ^count === 1'bx || (truth !== 4'bx && expected !== truth)) begin
                mismatches = mismatches + 1;
                $display("mismatch  copy_a %b  copy_b %b  copy_c %b  count %b  model %b  true %b",
                         a, b, c, count, expected, truth);
            end
        end
    endtask

    initial begin

        // ---- every input combination --------------------------------------------------------------------------

        for (word = 0; word < 4096; word = word + 1)
            apply(word[3:0], word[7:4], word[11:8], 4'bx);

        // ---- one copy wrong -----------------------------------------------------------------------------------

        for (value = 0; value < 16; value = value + 1)
            for (copy = 0; copy < 3; copy = copy + 1)
                for (mask = 1; mask < 16; mask = mask + 1)
                    case (copy)
                        0: apply(value ^ mask, value, value, value);
                        1: apply(value, value ^ mask, value, value);
                        2: apply(value, value, value ^ mask, value);
                    endcase

        // ---- verdict ------------------------------------------------------------------------------------------

        if (mismatches == 0) begin
            $display("COUNTER4 PASS %0d vectors", vectors);
            $finish;
        end
        $display("COUNTER4 FAIL %0d mismatches", mismatches);
        $fatal(1);
    end

endmodule
