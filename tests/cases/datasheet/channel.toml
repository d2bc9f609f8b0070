include = "tests/cases/datasheet/channel.limits.toml"

[[cell]]
name = "la_core"
layout = "build/layout/la_core.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "eye"
deck = "benches/eye.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "modulation"
deck = "benches/modulation.sp"

[[bench]]
name = "compliance"
deck = "benches/compliance.sp"

[[bench]]
name = "model_gain"
command = "python3 -m model.gain"

[[spec]]
name = "spread"
figure = "modulation.error2_pct"
min = 0
max = 10
unit = "%"
samples = 3
about = "Modulation error over mismatch, every sample"

[[spec]]
name = "compliance"
figure = "compliance.compliance_v"
max = 0.30
unit = "V"
about = "Mod DAC compliance"

[[spec]]
name = "model_gain"
figure = "model_gain.gain_db"
min = 18
unit = "dB"
about = "Model LA gain"
