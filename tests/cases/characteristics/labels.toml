# The benches of signoff/labhar.toml in small, one of each source
name = "labels"

[library]
cells = ["labhar_rect", "labhar_osc", "labhar_pump", "labhar_bias", "labhar_ldo", "labhar_por"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "labhar_rect"
layout = "build/gds/labhar_rect.gds"

[[bench]]
name = "chain"
deck = "tests/cases/characteristics/decks/chain.sp"

[[bench]]
name = "loop"
deck = "tests/cases/characteristics/decks/loop.sp"

[[bench]]
name = "charge"
deck = "tests/cases/characteristics/decks/charge.sp"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["labhar_bias", "labhar_ldo"]

[[bench]]
name = "frontend"
command = "python3 frontend.py"
cell = ["labhar_rect", "labhar_osc", "labhar_pump"]

[[bench]]
name = "model"
command = "python3 benches/model.py agree"
cell = ["labhar_rect", "labhar_osc", "labhar_pump", "labhar_bias", "labhar_ldo", "labhar_por"]

[[bench]]
name = "model_charge"
command = "python3 benches/model.py charge"
cell = ["labhar_rect", "labhar_osc", "labhar_pump", "labhar_bias", "labhar_ldo", "labhar_por"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"

[[bench]]
name = "flow"
command = "python3 scripts/trim_flow.py"
