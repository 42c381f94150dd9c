# ---------------------------------------------------------------------------------------------------------------
# library_ff_data_not_input.toml        flip-flop storing a pin that is not an input
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "Q", state = "IQ" }
