[[spec]]
name = "hp_corner"
figure = "model.highpass_hz"
about = "High-pass corner, model at real clocks"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
about = "Outputs still unknown after reset"
