kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[library]
cells = ["romad_core"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[spec]]
name = "pair_headroom"
figure = "core.vsd_min_v"
min = 0.2
unit = "V"
