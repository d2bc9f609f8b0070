include = "tests/cases/datasheet/signoff/channel.toml"
name = "range"

[[bench]]
name = "eye_8ma_4ma"
deck = "benches/range/eye_8ma_4ma.sp"

[[bench]]
name = "eye_1ma_9ma"
deck = "benches/range/eye_1ma_9ma.sp"

[[spec]]
name = "eye_height_8ma_4ma"
figure = "eye_8ma_4ma.eye_height_pct"
min = 70
unit = "%"
about = "Eye height, 8 mA on 4 mA"

[[spec]]
name = "eye_height_1ma_9ma"
figure = "eye_1ma_9ma.eye_height_pct"
min = 70
unit = "%"
about = "Eye height, 1 mA on 9 mA"
