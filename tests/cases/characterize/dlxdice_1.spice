* DLXDICE_1 from its schematic, flat, with the kit's junction areas and 0.5 fF on each inner net
.subckt DLXDICE_1 D GATE VGND VNB VPB VPWR Q
X0 DN D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X1 DN D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X2 DN D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.5985 ps=4.77 w=2.1 l=0.5
X3 DN D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.5985 ps=4.77 w=2.1 l=0.5
X4 DB DN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X5 DB DN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X6 DB DN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.5985 ps=4.77 w=2.1 l=0.5
X7 DB DN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.5985 ps=4.77 w=2.1 l=0.5
X8 X1 GATE DB VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X9 X2 GATE DN VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X10 X3 GATE DB VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X11 X4 GATE DN VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X12 X1 X4 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X13 X1 X2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X14 X2 X1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X15 X2 X3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X16 X3 X2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X17 X3 X4 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X18 X4 X3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X19 X4 X1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X20 Q X2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X21 Q X2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.21375 ps=2.07 w=0.75 l=0.5
X22 Q X2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X23 Q X2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
Cw0 D VGND 5e-16
Cw1 DB VGND 5e-16
Cw2 DN VGND 5e-16
Cw3 GATE VGND 5e-16
Cw4 Q VGND 5e-16
Cw5 X1 VGND 5e-16
Cw6 X2 VGND 5e-16
Cw7 X3 VGND 5e-16
Cw8 X4 VGND 5e-16
.ends DLXDICE_1
