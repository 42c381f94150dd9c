# Row template with max_sites given as text

[row]
max_sites     = "58"
