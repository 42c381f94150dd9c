* INV_1 with a parameter list after its ports
.subckt INV_1 A VGND VNB VPB VPWR Y
+ params: drive=1
X0 VGND A Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 VPWR A Y VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
.ends INV_1
