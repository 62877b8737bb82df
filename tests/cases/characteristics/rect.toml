# The rectifier alone, drawn through the library's layout
name = "rect"

[library]
cells = ["labhar_rect"]
layout = "build/gds/{cell}.gds"
schematic = "ip/{cell}.spice"

[[bench]]
name = "rect"
deck = "tests/cases/characteristics/decks/rect.sp"

[[bench]]
name = "rect_sweep"
command = "python3 sweep.py"
cell = ["labhar_rect"]
