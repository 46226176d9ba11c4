# Small ring configuration for the results table tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -30

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[bench]]
name = "ring_core"
deck = "ring_core.sp"

[[spec]]
name = "ratio"
figure = "ring_core.ratio"
min = 2.05
max = 2.6
