# ---------------------------------------------------------------------------------------------------------------
# library_latch_state_is_pin.toml       latch state named as its output
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "Q_N" }
latch   = { enable = "GATE", data_in = "D", state = "Q" }
