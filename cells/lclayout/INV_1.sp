* INV_1 netlist for lclayout
* ---------------------------------------------------------------------------------------------------------------
* INV_1.sp                              INV_1 in the form lclayout reads
* ---------------------------------------------------------------------------------------------------------------

* lclayout takes the channel type from the first letter of the model name and checks its own extraction against
* NMOS and PMOS, so the models carry those names here. cdl/INV_1.cdl holds the kit devices. The bodies go to the
* rails because lclayout treats every other port as a signal pin.
.SUBCKT INV_1 A VGND VPWR Y
MN Y A VGND VGND NMOS W=0.75u L=0.5u
MP Y A VPWR VPWR PMOS W=2.1u L=0.5u
.ENDS
