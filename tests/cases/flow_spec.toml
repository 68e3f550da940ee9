# Flow budget rows for flow.budgets

include = "other.toml"

[library]
cells = ["deser", "code_reg",
         "clkdiv"]

[[bench]]
name = "word_timing"
deck = "bench/word_timing.sp"

[[spec]]
name = "parity_margin"
figure = "word_timing.parity_margin_ps"
min = 200
unit = "ps"

[[spec]]
name = "word_change_earliest"
figure = "word_timing.word_change_earliest_ps"
min = 1_500
max = 5000
unit = "ps"
about = "Earliest change; the flow's least input delay # not a comment"

[[spec]]
name = "word_change_latest"
figure = "word_timing.word_change_latest_ps"
max = 2900  # settled
unit = "ps"

[[spec]]
name = "code_capture_earliest"
figure = "word_timing.code_capture_earliest_ps"
min = 2.4e3
unit = "ps"

[[spec]]
name = "code_capture_latest"
figure = "word_timing.code_capture_latest_ps"
max = 3300.0
unit = "ps"

[[fault]]
patch = "tests/faults/none.patch"
min = 7
