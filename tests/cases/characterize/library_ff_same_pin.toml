# ---------------------------------------------------------------------------------------------------------------
# library_ff_same_pin.toml              flip-flop whose clock is also its data
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "CLK", state = "IQ" }
