# ---------------------------------------------------------------------------------------------------------------
# library_liberty_not_bool.toml         liberty given as a string
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { enable = "GATE", data_in = "D", state = "IQ" }
liberty = "no"
