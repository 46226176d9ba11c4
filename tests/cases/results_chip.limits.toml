# Small limits for the results table tests
kind = "models"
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

[[spec]]
name = "error_rms"
figure = "sweep.error_rms_ps"
max = 12
unit = "ps"

[[spec]]
name = "error_rms_stretch"
figure = "sweep.error_rms_ps"
max = 6
unit = "ps"
stretch = true

[[spec]]
name = "ratio_mismatch"
figure = "ring.ratio"
min = 2.05
max = 2.6
samples = 4

[[spec]]
name = "interval"
figure = "macro.interval_error_ps"
min = -30
max = 30
unit = "ps"
corners = ["tt"]

[[spec]]
name = "supply"
figure = "macro.supply_ma"
max = 1.2
unit = "mA"
corners = ["tt"]

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "logic_checks"
figure = "logic.checks"
min = 1000
corners = ["tt"]

[[spec]]
name = "jitter"
figure = "sweep.jitter_ps"
max = 5
unit = "ps"
stretch = true
