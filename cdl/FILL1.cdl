* ---------------------------------------------------------------------------------------------------------------
* FILL1.cdl                             filler, 1 site
* ---------------------------------------------------------------------------------------------------------------

.SUBCKT FILL1 VGND VNB VPB VPWR
.ENDS
