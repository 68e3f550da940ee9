# Cost test: benches and faults
include = "tests/cases/cost_limits.toml"

[[bench]]
name = "amp"
deck = "bench/amp.sp"

[[bench]]
name = "lane"
command = "tclsh lane.tcl"

[[bench]]
name = "logic"
command = "python3 -m logic.bench"
no_corners = "RTL"

[[bench]]
name = "unused"
deck = "bench/unused.sp"

[[fault]]
patch = "tests/faults/amp.patch"
fails = "spec:gain"

[[fault]]
patch = "tests/faults/logic.patch"
fails = "spec:training"

[[fault]]
patch = "tests/faults/layout.patch"
fails = "lvs"

[[spec]]
name = "training"
figure = "logic.failures"
max = 0
corners = ["tt"]
