* ---------------------------------------------------------------------------------------------------------------
* MAJ3_1.cdl                            majority of three, drive 1
* ---------------------------------------------------------------------------------------------------------------

* Mirror stage XN = !(AB + BC + CA), then an inverter. Both networks are A and B in series, in parallel with C in
* series with A and B in parallel, so every path through the stage is two devices deep.
.SUBCKT MAJ3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I X:O VGND:P VNB:P VPB:P VPWR:P
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 XN B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 N2 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 N2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5 XN C N2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
XMP2 XN B P1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
XMP3 P2 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
XMP4 P2 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
XMP5 XN C P2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
XMN6 X XN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP6 X XN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
.ENDS
