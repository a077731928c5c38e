kind = "models"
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

[[spec]]
name = "settle_time"
figure = "settle.settle_ns"
max = 400
unit = "ns"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"

[[spec]]
name = "trimmed_offset"
figure = "trim.trimmed_offset_uv"
min = -300
max = 300
unit = "uV"
samples = 3
corners = ["tt"]
