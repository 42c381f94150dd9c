# ---------------------------------------------------------------------------------------------------------------
# library_latch_unknown_key.toml        latch entry with a key the loader lacks
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { enable = "GATE", data_in = "D", state = "IQ", clear = "RESET" }
