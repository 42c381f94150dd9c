# ---------------------------------------------------------------------------------------------------------------
# library_unknown_input.toml            output using an input the cell lacks
# ---------------------------------------------------------------------------------------------------------------

[cell.AND2_1]
inputs  = ["A"]
outputs = { X = "A & B" }
