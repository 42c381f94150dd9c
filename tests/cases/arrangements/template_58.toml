# Row template with a tap reach of 58 sites

[row]
site          = "woks3v3"
height        = 4.07
site_width    = 0.48
max_sites     = 58
