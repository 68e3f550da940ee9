# Cost test: corners and locked rows
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 10

[[spec]]
name = "gain_mismatch"
figure = "amp.gain_db"
min = 10
samples = 16

[[spec]]
name = "offset_mismatch"
figure = "amp.offset_mv"
max = 5
samples = 30

[[spec]]
name = "eye_slow"
figure = "lane.eye_mv"
min = 150
corners = ["slow"]

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
