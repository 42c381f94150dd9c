# ---------------------------------------------------------------------------------------------------------------
# library_latch_unknown_state.toml      output function naming another state than the latch's
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQX" }
latch   = { enable = "GATE", data_in = "D", state = "IQ" }
