include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[spec]]
name = "trim_lsb"
figure = "trim.lsb_ff"
about = "Largest step between adjacent trim codes"
