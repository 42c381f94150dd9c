# ---------------------------------------------------------------------------------------------------------------
# library_tap_with_pin.toml             tap cell with a signal pin
# ---------------------------------------------------------------------------------------------------------------

[cell.TAP]
role    = "tap"
inputs  = ["A"]
