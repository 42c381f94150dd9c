// ---------------------------------------------------------------------------------------------------------------
// counter4_tb.v                        counter4_tmr against its behavioural model
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_tb;

    reg  [3:0] copy_a, copy_b, copy_c;
    reg        snap;
    wire [3:0] count, expected;

    integer vectors    = 0;
    integer mismatches = 0;
    integer value, copy, mask, word, held, next;

    counter4_tmr block (.copy_a(copy_a), .copy_b(copy_b), .copy_c(copy_c), .SNAP(snap), .count(count));
    counter4_rtl model (.copy_a(copy_a), .copy_b(copy_b), .copy_c(copy_c), .SNAP(snap), .count(expected));

    // ---- one vector -------------------------------------------------------------------------------------------

    // Each step changes either SNAP or the copies, never both, and then waits 5 ns. The wait must exceed the
    // longest specify path to count, which is MAJ3_1, DLXDICE_1 from D to Q and two INV_1 (or DLXDICE_1 from GATE
    // to Q and two INV_1 as the latch opens). It also keeps every change of D clear of an edge of GATE, so the
    // latch's setup and hold are never tested by accident. A truth of x skips the comparison with the true value.
    task check(input [3:0] truth);
        begin
            #5;
            vectors = vectors + 1;
            if (count !== expected || ^count === 1'bx || (truth !== 4'bx && expected !== truth)) begin
                mismatches = mismatches + 1;
                $display("mismatch  SNAP %b  copy_a %b  copy_b %b  copy_c %b  count %b  model %b  true %b",
                         snap, copy_a, copy_b, copy_c, count, expected, truth);
            end
        end
    endtask

    task apply(input [3:0] a, input [3:0] b, input [3:0] c, input [3:0] truth);
        begin
            copy_a = a;
            copy_b = b;
            copy_c = c;
            check(truth);
        end
    endtask

    task gate(input level, input [3:0] truth);
        begin
            snap = level;
            check(truth);
        end
    endtask

    initial begin

        // ---- latch open -------------------------------------------------------------------------------------------

        snap = 1;
        #5;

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

        // ---- hold and reopen ----------------------------------------------------------------------------------

        for (held = 0; held < 16; held = held + 1)
            for (next = 0; next < 16; next = next + 1)
                if (next != held) begin
                    apply(held, held, held, held);
                    gate(0, held);
                    apply(next, next, next, held);
                    gate(1, next);
                end

        // ---- every input combination while closed -------------------------------------------------------------

        for (held = 0; held < 16; held = held + 1) begin
            apply(held, held, held, held);
            gate(0, held);
            for (word = 0; word < 4096; word = word + 1)
                apply(word[3:0], word[7:4], word[11:8], held);
            gate(1, 4'b1111);
        end

        // ---- verdict ------------------------------------------------------------------------------------------

        if (mismatches == 0) begin
            $display("COUNTER4 PASS %0d vectors", vectors);
            $finish;
        end
        $display("COUNTER4 FAIL %0d mismatches", mismatches);
        $fatal(1);
    end

endmodule
