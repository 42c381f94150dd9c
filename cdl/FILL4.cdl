* ---------------------------------------------------------------------------------------------------------------
* FILL4.cdl                             filler, 4 sites
* ---------------------------------------------------------------------------------------------------------------

.SUBCKT FILL4 VGND VNB VPB VPWR
.ENDS
