# Limits of the small configuration
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "ready"
figure = "wake.ready_ns"
max = 150
unit = "ns"
about = "enable to ready"

[[spec]]
name = "swing"
figure = "wake.swing_v"
min = 0.4
unit = "V"
about = "smallest swing"

[[spec]]
name = "tail"
figure = "wake.tail_pct"
min = 95
max = 105
unit = "%"
about = "tail at the kick"

[[spec]]
name = "settle"
figure = "wake.settle_ns"
max = 5
unit = "ns"
about = "booster settling"
