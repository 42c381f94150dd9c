* a netlist holding a cell that has no function
.subckt INV_1 A VGND VNB VPB VPWR Y
.ends INV_1
.subckt NOR2_1 A VGND VNB VPB VPWR Y
.ends NOR2_1
