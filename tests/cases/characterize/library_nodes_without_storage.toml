# ---------------------------------------------------------------------------------------------------------------
# library_nodes_without_storage.toml    storage nodes on a combinational cell
# ---------------------------------------------------------------------------------------------------------------

[cell.INV_1]
inputs  = ["A"]
outputs = { Y = "!A" }
nodes   = { X1 = "IQ" }
