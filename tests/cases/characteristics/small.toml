include = "tests/cases/characteristics/small.limits.toml"
name = "small"

[library]
cells = ["labhar_rect", "labhar_osc", "labhar_pump", "labhar_bias", "labhar_ldo", "labhar_por"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "labhar_rect"
layout = "build/gds/labhar_rect.gds"

[[bench]]
name = "droop"
deck = "tests/cases/characteristics/decks/loop.sp"

[[bench]]
name = "por"
deck = "tests/cases/characteristics/decks/por.sp"

[[bench]]
name = "por_vref"
deck = "tests/cases/characteristics/decks/por.sp"

[[bench]]
name = "idle"
deck = "tests/cases/characteristics/decks/idle.sp"

[[spec]]
name = "reset_rise_late_vref"
figure = "por_vref.v_rise"
min = 1.92
max = 2.08
unit = "V"
about = "Storage voltage at which the reset releases when VREF arrives with the node already at vref_at"
at = {vref_at = [1.2, 1.8]}

[[spec]]
name = "model_agree"
figure = "model.i_store_err_pct"
max = 20
unit = "%"
about = "Model against transistors, net storage charging current at 2.0 V"
