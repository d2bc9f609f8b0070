kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdda = 3.3}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"
params = {vdda = 3.3}

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 18
unit = "dB"
about = "LA gain"

[[spec]]
name = "eye_height"
figure = "eye.eye_height_pct"
min = 70
unit = "%"
about = "Eye height"

[[spec]]
name = "jitter"
figure = "eye.tj_ui"
min = 0
max = 0.25
unit = "UI"
corners = ["tt"]
reason = "typical alone"
about = "Total jitter, typical"

[[spec]]
name = "modulation_2ma"
figure = "modulation.error2_pct"
min = 0
max = 10
unit = "%"
about = "Settled modulation error at 2 mA"

[[spec]]
name = "modulation_8ma"
figure = "modulation.error8_pct"
min = 0
max = 10
unit = "%"
about = "Settled modulation error at 8 mA"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 5
unit = "mV"
samples = 5
statistic = "sigma"
about = "Offset, one sigma"

[[spec]]
name = "model_rise"
figure = "model.rise_error_pct"
min = 0
max = 15
unit = "%"
corners = ["tt"]
reason = "typical alone"
about = "Model rise against the transistors"

[[spec]]
name = "noise"
figure = "noise.vn_in_mv"
max = 0.5
unit = "mV"
stretch = true
about = "Input noise"
