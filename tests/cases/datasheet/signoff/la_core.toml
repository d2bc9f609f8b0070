kind = "analog"
kit = "sky130"

[library]
cells = ["la_core"]
layout = "build/layout/la_core.gds"
schematic = "spice/{cell}.spice"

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

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 18
unit = "dB"
about = "LA gain, on the extracted core"
