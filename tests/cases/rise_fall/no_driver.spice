* a netlist without the driver and load cell
.subckt FILL1 VGND VNB VPB VPWR
.ends FILL1
