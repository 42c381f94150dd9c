* a subcircuit whose ports run over continuation lines
.subckt MAJ3_1 A B
+ C VGND VNB
+ VPB VPWR X params: drive=1
X0 VGND A n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends MAJ3_1

.SUBCKT INV_1 A VGND VNB VPB VPWR Y
.ends INV_1
