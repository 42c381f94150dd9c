# ---------------------------------------------------------------------------------------------------------------
# library_latch_enable_not_input.toml   latch opened by a pin that is not an input
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { enable = "CLK", data_in = "D", state = "IQ" }
