* ---------------------------------------------------------------------------------------------------------------
* LATCH_REF.cdl                         plain reference latch of the upset study
* ---------------------------------------------------------------------------------------------------------------

* The write path, output stage and device sizes of DLXDICE_1, with one cross-coupled inverter pair as storage.
* The cell holds its own taps, so every body is tied to its supply.
.SUBCKT LATCH_REF D GATE VGND VPWR Q
*.PININFO D:I GATE:I Q:O VGND:P VPWR:P

* data drivers
XMN_DN DN D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_DN DN D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 m=2
XMN_DB DB DN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_DB DB DN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 m=2

* pass devices
XMW1 X1 GATE DB VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMW2 X2 GATE DN VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* cross-coupled storage
XMU1 X1 X2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMD1 X1 X2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMU2 X2 X1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
XMD2 X2 X1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* output
XMN_Q Q X2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
XMP_Q Q X2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 m=2
.ENDS
