kit = "ihp-sg13g2"

[[array]]
name = "rl2_array"
kind = "rppd"
width = 2.0
length = 3.1
connection = "parallel"
units = 4
