# Small description for the results table tests
columns = ["tt", "ss_cold", "ff_hot"]

[configurations]
chip = "results_chip.toml"
ring = "results_ring.toml"

[[document]]
path = "results_readme.md"
format = "markdown"
table = "results"

[[document]]
path = "results_datasheet.rst"
format = "rst"
table = "performance"

[[line]]
label = "Error over 16 Start phases, rms"
rows = ["chip:error_rms"]
stretch = "chip:error_rms_stretch"
decimals = 2
view = "sweep, extracted ring, digital logic"

[[line]]
label = "Ratio, {samples} fixed-seed mismatch samples"
rows = ["chip:ratio_mismatch"]
decimals = 3
view = "ring, extracted"

[[line]]
label = "Ratio, the ring alone"
rows = ["ring:ratio"]
decimals = 3
view = "ring_core, extracted"

[[line]]
label = "Interval of two conversions, error"
rows = ["chip:interval"]
decimals = 2
view = "macro, extracted ring, transistor logic"

[[line]]
label = "Supply current"
rows = ["chip:supply"]
decimals = 3
view = "macro, extracted ring, transistor logic"

[[line]]
label = "Logic bench, failed checks / checks made"
rows = ["chip:logic_failures", "chip:logic_checks"]
decimals = 0
view = "logic, model around the RTL in Icarus"

[[line]]
label = "Accumulated ring jitter"
stretch = "chip:jitter"
decimals = 2
view = "sweep, extracted ring, digital logic"
