# ---------------------------------------------------------------------------------------------------------------
# library_ff_state_not_name.toml        flip-flop state that is not a name
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "I Q" }
