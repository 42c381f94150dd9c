# ---------------------------------------------------------------------------------------------------------------
# library_latch_not_table.toml          latch given as a string
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = "GATE"
