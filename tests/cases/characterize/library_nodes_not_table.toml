# ---------------------------------------------------------------------------------------------------------------
# library_nodes_not_table.toml          storage nodes given as a list
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }
nodes   = ["M1", "M2"]
