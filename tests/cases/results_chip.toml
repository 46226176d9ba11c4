# Small configuration for the results table tests
include = "results_chip.limits.toml"

[[bench]]
name = "sweep"
command = "python3 sweep.py"

[[bench]]
name = "ring"
deck = "ring.sp"

[[bench]]
name = "macro"
command = "python3 macro.py"

[[bench]]
name = "logic"
command = "python3 logic.py"
no_corners = "the logic runs around a model"
