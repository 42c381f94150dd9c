* ---------------------------------------------------------------------------------------------------------------
* DLXDICE_1.cdl                         DICE latch, transparent while GATE = 1
* ---------------------------------------------------------------------------------------------------------------

* Four storage nodes X1 to X4 hold 1010 or 0101. Each node has its pull-up gated by the node before it and its
* pull-down gated by the node after it. GATE opens n-channel pass devices from DB (= D) into X1 and X3 and from
* DN (= !D) into X2 and X4, so no inner net enables a write. Q is a skewed inverter on X2.
.SUBCKT DLXDICE_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I Q:O VGND:P VNB:P VPB:P VPWR:P

* data drivers
XMN_DN DN D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_DN DN D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 m=2
XMN_DB DB DN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_DB DB DN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 m=2

* pass devices
XMW1 X1 GATE DB VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMW2 X2 GATE DN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMW3 X3 GATE DB VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMW4 X4 GATE DN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* interlocked storage
XMU1 X1 X4 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMD1 X1 X2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMU2 X2 X1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMD2 X2 X3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMU3 X3 X2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMD3 X3 X4 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMU4 X4 X3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMD4 X4 X1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* output
XMN_Q Q X2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_Q Q X2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 m=2
.ENDS
