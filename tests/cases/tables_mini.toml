# Small configuration for the table generator tests
include = "signoff/tables_mini.limits.toml"

[library]
cells = ["core", "load"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "model"
cell = "core"
command = "python3 -m model"

[[spec]]
name = "gain"
figure = "model.loop_gain"
min = 2
about = "loop gain"
