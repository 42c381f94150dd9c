# ---------------------------------------------------------------------------------------------------------------
# library_ff_unknown_state.toml         output function naming another state than the flip-flop's
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQX" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }
