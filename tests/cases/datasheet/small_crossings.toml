kind = "models"
kit = "sky130"

[[cell]]
name = "romad_core"
layout = "build/gds/romad_core.gds"
parasitics = "c"

[[corner]]
name = "fs_hot_low"
process = "fs"
vdd = 1.62
temp = 85

[[corner]]
name = "tt_rlow"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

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
name = "inl"
figure = "inl.inl_uv"
max = 160
unit = "uV"

[[spec]]
name = "pair_headroom"
figure = "core.vsd_min_v"
min = 0.3
unit = "V"

[[spec]]
name = "tail_headroom"
figure = "core.vsd_tail_v"
min = 0.12
unit = "V"
