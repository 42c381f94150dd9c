# ---------------------------------------------------------------------------------------------------------------
# library_ff_unknown_key.toml           flip-flop entry with a key the loader lacks
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ", clear = "RESET" }
