# ---------------------------------------------------------------------------------------------------------------
# library_latch_no_enable.toml          latch entry without its enable
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { data_in = "D", state = "IQ" }
