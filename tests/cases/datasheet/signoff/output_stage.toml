kind = "analog"
kit = "sky130"

[library]
cells = ["output_stage"]
layout = "build/layout/output_stage.gds"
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
name = "outcap"
deck = "benches/outcap.sp"

[[spec]]
name = "out_capacitance"
figure = "outcap.c_out_pf"
max = 0.6
unit = "pF"
about = "OUT capacitance, on the extracted output stage"
