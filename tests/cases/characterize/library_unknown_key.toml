# ---------------------------------------------------------------------------------------------------------------
# library_unknown_key.toml              cell entry with a key the loader lacks
# ---------------------------------------------------------------------------------------------------------------

[cell.INV_1]
drive   = 1
inputs  = ["A"]
outputs = { Y = "!A" }
width   = 1.44
