kit = "ihp-sg13g2"

[[array]
name = "q1_array"
kind = npn13g2
