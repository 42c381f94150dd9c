# ---------------------------------------------------------------------------------------------------------------
# library_latch_filler.toml             filler with a latch
# ---------------------------------------------------------------------------------------------------------------

[cell.FILL1]
role  = "filler"
latch = { enable = "GATE", data_in = "D", state = "IQ" }
