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

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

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
name = "offset_sigma"
figure = "trim.offset_mv"
max = 2.5
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "trimmed_offset"
figure = "trim.trimmed_offset_uv"
min = -300
max = 300
unit = "uV"
samples = 3
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.settle_error_pct"
min = -15
max = 15
unit = "%"
corners = ["tt"]

[[spec]]
name = "psrr_1mhz"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
stretch = true
