kit = "ihp-sg13g2"

[[array]]
name = "m3_array"
kind = "nmos"
finger_width = 5.0
length = 0.13
units = 0
