# ---------------------------------------------------------------------------------------------------------------
# library_flop.toml                     flip-flops with either output polarity
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }

[cell.DFFN_1]
inputs  = ["CLK", "D"]
outputs = { Q_N = "IQ_N" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }
