// ---------------------------------------------------------------------------------------------------------------
// counter4_tmr.v                       counter4_tmr stage 1, the vote stage
// ---------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter4_tmr (
    input  [3:0] copy_a,
    input  [3:0] copy_b,
    input  [3:0] copy_c,
    output [3:0] count
);

    wire voted0, voted1, voted2, voted3;
    wire inverted0, inverted1, inverted2, inverted3;

    // ---- vote -------------------------------------------------------------------------------------------------

    MAJ3_1 vote0 (.A(copy_a[0]), .B(copy_b[0]), .C(copy_c[0]), .X(voted0));
    MAJ3_1 vote1 (.A(copy_a[1]), .B(copy_b[1]), .C(copy_c[1]), .X(voted1));
    MAJ3_1 vote2 (.A(copy_a[2]), .B(copy_b[2]), .C(copy_c[2]), .X(voted2));
    MAJ3_1 vote3 (.A(copy_a[3]), .B(copy_b[3]), .C(copy_c[3]), .X(voted3));

    // ---- output drive -----------------------------------------------------------------------------------------

    INV_1 drive0_a (.A(voted0),    .Y(inverted0));
    INV_1 drive0_b (.A(inverted0), .Y(count[0]));
    INV_1 drive1_a (.A(voted1),    .Y(inverted1));
    INV_1 drive1_b (.A(inverted1), .Y(count[1]));
    INV_1 drive2_a (.A(voted2),    .Y(inverted2));
    INV_1 drive2_b (.A(inverted2), .Y(count[2]));
    INV_1 drive3_a (.A(voted3),    .Y(inverted3));
    INV_1 drive3_b (.A(inverted3), .Y(count[3]));

endmodule
