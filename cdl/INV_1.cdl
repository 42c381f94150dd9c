* ---------------------------------------------------------------------------------------------------------------
* INV_1.cdl                             inverter, drive 1
* ---------------------------------------------------------------------------------------------------------------

.SUBCKT INV_1 A VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VGND:P VNB:P VPB:P VPWR:P
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
.ENDS
