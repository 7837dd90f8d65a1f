include = "limits.toml"

[[fault]]
name = "detector_short"
patch = "tests/faults/detector_short.patch"
build = "make all"
fails = "lvs:phase_detector"

[[fault]]
name = "ctl_swap"
patch = "tests/faults/ctl_swap.patch"
build = "make all"
fails = "spec:delay_prediction"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "decision"
deck = "benches/decision.sp"

[[bench]]
name = "modes"
deck = "benches/modes.sp"
