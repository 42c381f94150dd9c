# ---------------------------------------------------------------------------------------------------------------
# library_ff_and_latch.toml             cell with both a latch and a flip-flop
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { clocked_on = "CLK", next_state = "D", state = "IQ" }
latch   = { enable = "CLK", data_in = "D", state = "IQ" }
