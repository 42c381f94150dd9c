* ---------------------------------------------------------------------------------------------------------------
* INV_TUTORIAL.cdl                      1.8 V inverter of the Magic tutorial
* ---------------------------------------------------------------------------------------------------------------

.SUBCKT INV_TUTORIAL IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:P VSS:P
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15
.ENDS
