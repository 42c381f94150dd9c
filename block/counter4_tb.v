// ---------------------------------------------------------------------------------------------------------------
// counter4_tb.v                        counter4_tmr against its behavioural model
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_tb;

    reg        clock = 1'b0;
    reg        snap  = 1'b1;
    wire [3:0] count, expected;

    reg  [3:0] state;                           // true count
    reg  [3:0] shown;                           // true output of the snapshot latch
    reg        forced = 1'b0;                   // a copy is held by force
    reg        faulty = 1'b0;                   // a copy holds the wrong value
    integer    faulty_bit, faulty_copy;

    integer checks     = 0;
    integer mismatches = 0;
    integer faults     = 0;
    integer round, position, copy, polarity, steps;

    counter4_tmr block (.CLK(clock), .SNAP(snap), .count(count));
    counter4_rtl model (.CLK(clock), .SNAP(snap), .count(expected));

    wire [3:0] copy_a = block.copy_a;
    wire [3:0] copy_b = block.copy_b;
    wire [3:0] copy_c = block.copy_c;
    wire [3:0] voted  = block.voted;

    // ---- expected copies --------------------------------------------------------------------------------------

    function [3:0] wanted(input integer which);
        begin
            wanted = state;
            if (faulty && faulty_copy == which)
                wanted[faulty_bit] = ~state[faulty_bit];
        end
    endfunction

    // ---- one check --------------------------------------------------------------------------------------------

    // Every copy is compared as well as the outputs, because a wrong copy is outvoted and never reaches count.
    task check;
        begin
            checks = checks + 1;
            if (count !== expected || ^count === 1'bx || expected !== shown || voted !== state
                    || copy_a !== wanted(0) || copy_b !== wanted(1) || copy_c !== wanted(2)) begin
                mismatches = mismatches + 1;
                $display("mismatch  %0t ps  SNAP %b  count %b  model %b  true %b  voted %b  copies %b %b %b",
                         $time, snap, count, expected, shown, voted, copy_a, copy_b, copy_c);
            end
        end
    endtask

    // ---- one clock period -------------------------------------------------------------------------------------

    // The checks lie 10 ns after each edge of CLK. The ripple through four bits, the snapshot latch and the
    // output pair takes about 5 ns with the cells' specify delays.
    task cycle;
        begin
            clock = 1'b1;
            state = state + 4'd1;
            if (snap)
                shown = state;

            // a wrong copy that is no longer forced takes the right value at the next edge of its own clock
            if (faulty && !forced && (faulty_bit == 0 || state % (1 << faulty_bit) == 0))
                faulty = 1'b0;

            #10;
            check;
            clock = 1'b0;
            #10;
            check;
        end
    endtask

    task gate(input level);
        begin
            #5;
            snap = level;
            if (snap)
                shown = state;
            #5;
            check;
        end
    endtask

    // ---- initial state ----------------------------------------------------------------------------------------

    // Every copy is held at 0 by force while the unknown values settle and then released, keeping its value. A
    // plain assignment does not work, because a voted bit that settles from x to 0 is a rising edge on the clock
    // of the bit above.
    task clear;
        begin
            force block.flop0_a.IQ = 1'b0;
            force block.flop0_b.IQ = 1'b0;
            force block.flop0_c.IQ = 1'b0;
            force block.flop1_a.IQ = 1'b0;
            force block.flop1_b.IQ = 1'b0;
            force block.flop1_c.IQ = 1'b0;
            force block.flop2_a.IQ = 1'b0;
            force block.flop2_b.IQ = 1'b0;
            force block.flop2_c.IQ = 1'b0;
            force block.flop3_a.IQ = 1'b0;
            force block.flop3_b.IQ = 1'b0;
            force block.flop3_c.IQ = 1'b0;
            model.state = 4'd0;
            state       = 4'd0;
            shown       = 4'd0;
            #10;
            release block.flop0_a.IQ;
            release block.flop0_b.IQ;
            release block.flop0_c.IQ;
            release block.flop1_a.IQ;
            release block.flop1_b.IQ;
            release block.flop1_c.IQ;
            release block.flop2_a.IQ;
            release block.flop2_b.IQ;
            release block.flop2_c.IQ;
            release block.flop3_a.IQ;
            release block.flop3_b.IQ;
            release block.flop3_c.IQ;
            #10;
            check;
        end
    endtask

    // ---- one copy forced wrong --------------------------------------------------------------------------------

    // Icarus evaluates the value of a force once unless it is a plain variable, so the forced copy takes wrong,
    // which follows the inverse of the voted bit. The copy then stays wrong through an edge of its own clock.
    reg wrong = 1'b0;

    always @(voted or forced)
        if (forced)
            wrong = ~voted[faulty_bit];

    task force_copy(input integer which_bit, input integer which_copy);
        case (3 * which_bit + which_copy)
            0:  force block.flop0_a.IQ = wrong;
            1:  force block.flop0_b.IQ = wrong;
            2:  force block.flop0_c.IQ = wrong;
            3:  force block.flop1_a.IQ = wrong;
            4:  force block.flop1_b.IQ = wrong;
            5:  force block.flop1_c.IQ = wrong;
            6:  force block.flop2_a.IQ = wrong;
            7:  force block.flop2_b.IQ = wrong;
            8:  force block.flop2_c.IQ = wrong;
            9:  force block.flop3_a.IQ = wrong;
            10: force block.flop3_b.IQ = wrong;
            11: force block.flop3_c.IQ = wrong;
        endcase
    endtask

    task release_copy(input integer which_bit, input integer which_copy);
        case (3 * which_bit + which_copy)
            0:  release block.flop0_a.IQ;
            1:  release block.flop0_b.IQ;
            2:  release block.flop0_c.IQ;
            3:  release block.flop1_a.IQ;
            4:  release block.flop1_b.IQ;
            5:  release block.flop1_c.IQ;
            6:  release block.flop2_a.IQ;
            7:  release block.flop2_b.IQ;
            8:  release block.flop2_c.IQ;
            9:  release block.flop3_a.IQ;
            10: release block.flop3_b.IQ;
            11: release block.flop3_c.IQ;
        endcase
    endtask

    // The force and the release fall 5 ns into a low phase of CLK, clear of every clock edge in the block.
    task upset(input integer which_bit, input integer which_copy);
        begin
            faults      = faults + 1;
            faulty_bit  = which_bit;
            faulty_copy = which_copy;
            #5;
            wrong  = ~state[which_bit];
            forced = 1'b1;
            faulty = 1'b1;
            force_copy(which_bit, which_copy);
            #5;
            check;

            cycle;

            #5;
            release_copy(which_bit, which_copy);
            forced = 1'b0;
            #5;
            check;

            // bit i is clocked once every 2^i periods of CLK, so 8 periods hold an edge of every clock
            for (steps = 0; faulty && steps < 8; steps = steps + 1)
                cycle;
        end
    endtask

    initial begin

        // ---- start at 0 ---------------------------------------------------------------------------------------

        clear;

        // ---- every state twice --------------------------------------------------------------------------------

        for (round = 0; round < 32; round = round + 1)
            cycle;

        // ---- snapshot held while counting ---------------------------------------------------------------------

        // Three periods a round, so the latch closes on each of the 16 states in turn.
        for (round = 0; round < 16; round = round + 1) begin
            gate(1'b0);
            cycle;
            cycle;
            cycle;
            gate(1'b1);
        end

        // ---- one copy wrong -----------------------------------------------------------------------------------

        // Every copy of every bit, once forced from 0 to 1 and once from 1 to 0.
        for (position = 0; position < 4; position = position + 1)
            for (copy = 0; copy < 3; copy = copy + 1)
                for (polarity = 0; polarity < 2; polarity = polarity + 1) begin
                    for (steps = 0; state[position] !== polarity[0] && steps < 16; steps = steps + 1)
                        cycle;
                    upset(position, copy);
                end

        // ---- verdict ------------------------------------------------------------------------------------------

        if (mismatches == 0 && checks > 0) begin
            $display("COUNTER4 PASS %0d checks, %0d copies forced wrong", checks, faults);
            $finish;
        end
        $display("COUNTER4 FAIL %0d mismatches in %0d checks", mismatches, checks);
        $fatal(1);
    end

endmodule
