# ---------------------------------------------------------------------------------------------------------------
# library_ff_inverse_is_pin.toml        flip-flop whose inverse state is its output
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { IQ_N = "!IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }
