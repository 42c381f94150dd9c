# ---------------------------------------------------------------------------------------------------------------
# library_latch.toml                    latches with either output polarity
# ---------------------------------------------------------------------------------------------------------------

[cell.DLX_1]
inputs  = ["D", "GATE"]
outputs = { Q = "IQ" }
latch   = { enable = "GATE", data_in = "D", state = "IQ" }

[cell.DLXN_1]
inputs  = ["D", "GATE"]
outputs = { Q_N = "IQ_N" }
latch   = { enable = "GATE", data_in = "D", state = "IQ" }

[cell.DLX_REF]
inputs   = ["D", "GATE"]
outputs  = { Q = "IQ" }
latch    = { enable = "GATE", data_in = "D", state = "IQ" }
supplies = ["VGND", "VPWR"]
liberty  = false
