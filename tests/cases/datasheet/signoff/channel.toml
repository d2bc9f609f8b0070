include = "tests/cases/datasheet/signoff/channel.limits.toml"

[[cell]]
name = "la_core"
layout = "build/layout/la_core.gds"

[[cell]]
name = "output_stage"
layout = "build/layout/output_stage.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "eye"
deck = "benches/eye.sp"

[[bench]]
name = "eye_1ma"
deck = "benches/eye_1ma.sp"

[[bench]]
name = "outcap"
deck = "benches/outcap.sp"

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
name = "eye_1ma_height"
figure = "eye_1ma.eye_height_pct"
min = 70
unit = "%"
about = "Eye height at 1 mA modulation on 2 mA bias"

[[spec]]
name = "out_capacitance"
figure = "outcap.c_out_pf"
max = 0.6
unit = "pF"
about = "OUT capacitance"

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

[[bench]]
name = "boost"
deck = "benches/boost.sp"

[[spec]]
name = "boost_step"
figure = "boost.step_min_db"
min = 2
unit = "dB"
about = "Boost step"
