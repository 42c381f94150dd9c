// ---------------------------------------------------------------------------------------------------------------
// counter4_tmr.v                       counter4_tmr stage 2, vote and snapshot latch
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_tmr (
    input  [3:0] copy_a,
    input  [3:0] copy_b,
    input  [3:0] copy_c,
    input        SNAP,
    output [3:0] count
);

    wire voted0, voted1, voted2, voted3;
    wire held0, held1, held2, held3;
    wire inverted0, inverted1, inverted2, inverted3;

    // ---- vote -------------------------------------------------------------------------------------------------

    MAJ3_1 vote0 (.A(copy_a[0]), .B(copy_b[0]), .C(copy_c[0]), .X(voted0));
    MAJ3_1 vote1 (.A(copy_a[1]), .B(copy_b[1]), .C(copy_c[1]), .X(voted1));
    MAJ3_1 vote2 (.A(copy_a[2]), .B(copy_b[2]), .C(copy_c[2]), .X(voted2));
    MAJ3_1 vote3 (.A(copy_a[3]), .B(copy_b[3]), .C(copy_c[3]), .X(voted3));

    // ---- snapshot latch ---------------------------------------------------------------------------------------

    DLXDICE_1 snap0 (.D(voted0), .GATE(SNAP), .Q(held0));
    DLXDICE_1 snap1 (.D(voted1), .GATE(SNAP), .Q(held1));
    DLXDICE_1 snap2 (.D(voted2), .GATE(SNAP), .Q(held2));
    DLXDICE_1 snap3 (.D(voted3), .GATE(SNAP), .Q(held3));

    // ---- output drive -----------------------------------------------------------------------------------------

    INV_1 drive0_a (.A(held0),     .Y(inverted0));
    INV_1 drive0_b (.A(inverted0), .Y(count[0]));
    INV_1 drive1_a (.A(held1),     .Y(inverted1));
    INV_1 drive1_b (.A(inverted1), .Y(count[1]));
    INV_1 drive2_a (.A(held2),     .Y(inverted2));
    INV_1 drive2_b (.A(inverted2), .Y(count[2]));
    INV_1 drive3_a (.A(held3),     .Y(inverted3));
    INV_1 drive3_b (.A(inverted3), .Y(count[3]));

endmodule
