* ---------------------------------------------------------------------------------------------------------------
* TAP.cdl                               well and substrate tie
* ---------------------------------------------------------------------------------------------------------------

* The well tap joins the nwell to VPWR and the substrate tap joins the substrate to VGND.
.SUBCKT TAP VGND VPWR
.ENDS
