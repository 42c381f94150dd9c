# ---------------------------------------------------------------------------------------------------------------
# library_ff_not_table.toml             flip-flop given as a string
# ---------------------------------------------------------------------------------------------------------------

[cell.DFF_1]
inputs  = ["CLK", "D"]
outputs = { Q = "IQ" }
ff      = "CLK"
