# ---------------------------------------------------------------------------------------------------------------
# library_good.toml                     three logic cells and a tap
# ---------------------------------------------------------------------------------------------------------------

[cell.INV_1]
inputs  = ["A"]
outputs = { Y = "!A" }

[cell.MAJ3_1]
inputs  = ["A", "B", "C"]
outputs = { X = "A&B | A&C | B&C" }

[cell.XOR2_2]
drive   = 2
inputs  = ["A", "B"]
outputs = { X = "A ^ B" }

[cell.TAP]
role     = "tap"
supplies = ["VGND", "VPWR"]
