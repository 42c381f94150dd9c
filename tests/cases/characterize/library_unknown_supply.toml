# ---------------------------------------------------------------------------------------------------------------
# library_unknown_supply.toml           cell with a supply outside the kit's four
# ---------------------------------------------------------------------------------------------------------------

[cell.INV_1]
drive    = 1
inputs   = ["A"]
outputs  = { Y = "!A" }
supplies = ["VGND", "VDD"]
