# ---------------------------------------------------------------------------------------------------------------
# limits_no_corner.toml                 limits that name no corner
# ---------------------------------------------------------------------------------------------------------------

[delay]
max_ns = 2.0
