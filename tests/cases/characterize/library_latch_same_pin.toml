# ---------------------------------------------------------------------------------------------------------------
# library_latch_same_pin.toml           latch whose enable is also its data
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { enable = "D", data_in = "D", state = "IQ" }
