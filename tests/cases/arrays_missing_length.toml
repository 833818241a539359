kit = "ihp-sg13g2"

[[array]]
name = "rl1_array"
kind = "rppd"
width = 2.0
connection = "parallel"
units = 4
