include = "limits.toml"

[[bench]]
name = "modes"
deck = "benches/modes.sp"

[[bench]]
name = "decision"
deck = "benches/decision.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[fault]]
name = "ctl_swap"
patch = "tests/faults/ctl_swap.patch"
build = "make all"
fails = "spec:delay_prediction"
