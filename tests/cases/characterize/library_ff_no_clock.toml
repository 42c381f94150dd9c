# ---------------------------------------------------------------------------------------------------------------
# library_ff_no_clock.toml              flip-flop entry without its clock
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = { next_state = "D", state = "IQ" }
