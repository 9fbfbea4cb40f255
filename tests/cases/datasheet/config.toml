include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[bench]]
name = "model"
command = "python3 -m meas.model_bench"
cell = ["ota", "charge_amp", "plate_driver"]

[[spec]]
name = "trim_lsb"
figure = "trim.lsb_ff"
about = "Largest step between adjacent trim codes"

[[spec]]
name = "trim_range"
figure = "trim.range_ff"
about = "Trim reach on each side of zero: the smaller of |trim| at the lowest and at the highest code"

[library]
cells = ["ota", "charge_amp", "plate_driver"]

[[cell]]
name = "charge_amp"
layout = "build/gds/charge_amp.gds"
