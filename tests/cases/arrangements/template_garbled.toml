# Row template with a broken max_sites line

[row]
site          = "woks3v3"
max_sites     = 58 sites
