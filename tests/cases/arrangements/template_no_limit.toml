# Row template without max_sites

[row]
site          = "woks3v3"
height        = 4.07
site_width    = 0.48
