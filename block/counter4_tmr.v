// ---------------------------------------------------------------------------------------------------------------
// counter4_tmr.v                       counter4_tmr stage 3, triple-redundant ripple counter
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_tmr (
    input        CLK,
    input        SNAP,
    output [3:0] count
);

    wire [3:0] copy_a, copy_b, copy_c;
    wire [3:0] voted, toggle, held, inverted;

    // ---- bit 0 ------------------------------------------------------------------------------------------------

    DFFDICE_1 flop0_a (.CLK(CLK), .D(toggle[0]), .Q(copy_a[0]));
    DFFDICE_1 flop0_b (.CLK(CLK), .D(toggle[0]), .Q(copy_b[0]));
    DFFDICE_1 flop0_c (.CLK(CLK), .D(toggle[0]), .Q(copy_c[0]));
    MAJ3_1    vote0   (.A(copy_a[0]), .B(copy_b[0]), .C(copy_c[0]), .X(voted[0]));
    INV_1     invert0 (.A(voted[0]), .Y(toggle[0]));

    // ---- bits 1 to 3 ------------------------------------------------------------------------------------------

    // Each bit is clocked by the inverted voted bit below, which is also that bit's toggle data. It rises as the
    // bit below falls from 1 to 0, which is the carry of an up counter.

    DFFDICE_1 flop1_a (.CLK(toggle[0]), .D(toggle[1]), .Q(copy_a[1]));
    DFFDICE_1 flop1_b (.CLK(toggle[0]), .D(toggle[1]), .Q(copy_b[1]));
    DFFDICE_1 flop1_c (.CLK(toggle[0]), .D(toggle[1]), .Q(copy_c[1]));
    MAJ3_1    vote1   (.A(copy_a[1]), .B(copy_b[1]), .C(copy_c[1]), .X(voted[1]));
    INV_1     invert1 (.A(voted[1]), .Y(toggle[1]));

    DFFDICE_1 flop2_a (.CLK(toggle[1]), .D(toggle[2]), .Q(copy_a[2]));
    DFFDICE_1 flop2_b (.CLK(toggle[1]), .D(toggle[2]), .Q(copy_b[2]));
    DFFDICE_1 flop2_c (.CLK(toggle[1]), .D(toggle[2]), .Q(copy_c[2]));
    MAJ3_1    vote2   (.A(copy_a[2]), .B(copy_b[2]), .C(copy_c[2]), .X(voted[2]));
    INV_1     invert2 (.A(voted[2]), .Y(toggle[2]));

    DFFDICE_1 flop3_a (.CLK(toggle[2]), .D(toggle[3]), .Q(copy_a[3]));
    DFFDICE_1 flop3_b (.CLK(toggle[2]), .D(toggle[3]), .Q(copy_b[3]));
    DFFDICE_1 flop3_c (.CLK(toggle[2]), .D(toggle[3]), .Q(copy_c[3]));
    MAJ3_1    vote3   (.A(copy_a[3]), .B(copy_b[3]), .C(copy_c[3]), .X(voted[3]));
    INV_1     invert3 (.A(voted[3]), .Y(toggle[3]));

    // ---- snapshot latch ---------------------------------------------------------------------------------------

    DLXDICE_1 snap0 (.D(voted[0]), .GATE(SNAP), .Q(held[0]));
    DLXDICE_1 snap1 (.D(voted[1]), .GATE(SNAP), .Q(held[1]));
    DLXDICE_1 snap2 (.D(voted[2]), .GATE(SNAP), .Q(held[2]));
    DLXDICE_1 snap3 (.D(voted[3]), .GATE(SNAP), .Q(held[3]));

    // ---- output drive -----------------------------------------------------------------------------------------

    INV_1 drive0_a (.A(held[0]),     .Y(inverted[0]));
    INV_1 drive0_b (.A(inverted[0]), .Y(count[0]));
    INV_1 drive1_a (.A(held[1]),     .Y(inverted[1]));
    INV_1 drive1_b (.A(inverted[1]), .Y(count[1]));
    INV_1 drive2_a (.A(held[2]),     .Y(inverted[2]));
    INV_1 drive2_b (.A(inverted[2]), .Y(count[2]));
    INV_1 drive3_a (.A(held[3]),     .Y(inverted[3]));
    INV_1 drive3_b (.A(inverted[3]), .Y(count[3]));

endmodule
