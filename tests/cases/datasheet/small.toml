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
