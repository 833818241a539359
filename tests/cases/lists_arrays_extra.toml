# Three capacitor arrays, of which lists_config_short.toml signs off two.
kit = "ihp-sg13g2"

[[array]]
name = "c_one"
kind = "cmim"
side = 10.0
units = 1

[[array]]
name = "c_two"
kind = "cmim"
side = 10.0
units = 2

[[array]]
name = "c_three"
kind = "cmim"
side = 10.0
units = 3
