# ---------------------------------------------------------------------------------------------------------------
# library_nodes_not_state.toml          storage node holding neither the state nor its inverse
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { enable = "GATE", data_in = "D", state = "IQ" }
nodes   = { X1 = "IQ", X2 = "Q" }
