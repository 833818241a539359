# Signs off c_one and c_two of lists_arrays_extra.toml, c_two only as a cell entry, and leaves out c_three.
[library]
cells = ["lna", "c_one"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "lna"
layout = ""

[[cell]]
name = "c_two"
