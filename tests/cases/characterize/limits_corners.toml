# ---------------------------------------------------------------------------------------------------------------
# limits_corners.toml                   two corners and nothing else
# ---------------------------------------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "cold"
process = "ff"
vdd     = 3.6
temp    = -40
