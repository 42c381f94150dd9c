# ---------------------------------------------------------------------------------------------------------------
# library_ff_state_is_pin.toml          flip-flop state named as its output
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "Q_N" }
ff      = { clocked_on = "CLK", next_state = "D", state = "Q" }
