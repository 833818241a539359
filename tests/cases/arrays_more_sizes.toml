# More sizes than the first cut: npn rows of 7, 7 and 6, of 5 and 4, and one unit; wide currents; a narrow rppd.
kit = "ihp-sg13g2"

[[array]]
name = "q20_array"
kind = "npn13g2"
units = 20
current = {c = 2.5, b = 0.06, e = 2.56}

[[array]]
name = "q9_array"
kind = "npn13g2"
units = 9
current = {c = 1.0, b = 0.03, e = 1.03}

[[array]]
name = "q1u_array"
kind = "npn13g2"
units = 1
current = {c = 0.1, b = 0.01, e = 0.11}

[[array]]
name = "m3w_array"
kind = "nmos"
finger_width = 5.0
length = 0.13
units = 30
current = {d = 4.5, s = 4.5}

[[array]]
name = "rb1_array"
kind = "rppd"
width = 0.5
length = 7.5
connection = "series"
units = 4
current = {a = 0.005, b = 0.005}

[[array]]
name = "rl2w_array"
kind = "rppd"
width = 2.0
length = 3.1
connection = "parallel"
units = 4
current = {a = 3.0, b = 3.0}
