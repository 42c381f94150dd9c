# ---------------------------------------------------------------------------------------------------------------
# library_ff_clock_not_input.toml       flip-flop clocked by a pin that is not an input
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CK", next_state = "D", state = "IQ" }
