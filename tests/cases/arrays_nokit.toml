kit = "nokit"

[[array]]
name = "q1_array"
kind = "npn13g2"
units = 16
