include = "tests/cases/datasheet/small.limits.toml"

[[cell]]
name = "romad_core"
layout = "build/gds/romad_core.gds"
parasitics = "c"

[[spec]]
name = "noise"
figure = "noise.noise_uv_rms"
max = 200
unit = "uV"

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
