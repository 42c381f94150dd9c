# ---------------------------------------------------------------------------------------------------------------
# library_nodes_bad_name.toml           storage node whose name is not a net name
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }
nodes   = { "M 1" = "IQ" }
