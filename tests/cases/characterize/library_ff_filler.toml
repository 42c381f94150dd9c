# ---------------------------------------------------------------------------------------------------------------
# library_ff_filler.toml                filler with a flip-flop
# ---------------------------------------------------------------------------------------------------------------

[cell.FILL1]
role = "filler"
ff   = { clocked_on = "CLK", next_state = "D", state = "IQ" }
