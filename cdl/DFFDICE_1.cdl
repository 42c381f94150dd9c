* ---------------------------------------------------------------------------------------------------------------
* DFFDICE_1.cdl                         DICE flip-flop, rising CLK
* ---------------------------------------------------------------------------------------------------------------

* A master DICE M1 to M4 and a slave DICE S1 to S4, each holding 1010 or 0101. Each node has its pull-up gated by
* the node before it and its pull-down gated by the node after it. While CLK is low, n-channel pass devices write
* DB (= D) into M1 and M3 and DN (= !D) into M2 and M4, each enabled by its own clock inverter CKBi, so no inner net
* enables the writes of two master nodes. While CLK is high, n-channel pass devices on CLK write each slave node
* from its own single-finger buffer Bi of the master node after it (S1 from the buffer of M2, and round the ring),
* so Si takes the value of Mi. Q is a skewed inverter on S2.
.SUBCKT DFFDICE_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I Q:O VGND:P VNB:P VPB:P VPWR:P

* data drivers
XMN_DN DN D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_DN DN D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 m=2
XMN_DB DB DN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_DB DB DN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 m=2

* clock inverters, one for each master node
XMN_CKB1 CKB1 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_CKB1 CKB1 CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMN_CKB2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_CKB2 CKB2 CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMN_CKB3 CKB3 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_CKB3 CKB3 CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMN_CKB4 CKB4 CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_CKB4 CKB4 CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5

* master pass devices
XMWM1 M1 CKB1 DB VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMWM2 M2 CKB2 DN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMWM3 M3 CKB3 DB VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMWM4 M4 CKB4 DN VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* master storage
XMUM1 M1 M4 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDM1 M1 M2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUM2 M2 M1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDM2 M2 M3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUM3 M3 M2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDM3 M3 M4 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUM4 M4 M3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDM4 M4 M1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* buffers from master to slave, Bi = !M(i+1) = Mi
XMN_B1 B1 M2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_B1 B1 M2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMN_B2 B2 M3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_B2 B2 M3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMN_B3 B3 M4 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_B3 B3 M4 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMN_B4 B4 M1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP_B4 B4 M1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5

* slave pass devices
XMWS1 S1 CLK B1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMWS2 S2 CLK B2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMWS3 S3 CLK B3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMWS4 S4 CLK B4 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* slave storage
XMUS1 S1 S4 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDS1 S1 S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUS2 S2 S1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDS2 S2 S3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUS3 S3 S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDS3 S3 S4 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMUS4 S4 S3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMDS4 S4 S1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* output
XMN_Q Q S2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_Q Q S2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 m=2
.ENDS
