# small limits for the datasheet's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "range_high"
figure = "ring.cover_high_ghz"
min = 1.2
unit = "GHz"
about = "highest frequency covered"

[[spec]]
name = "cold_start"
figure = "model.lock_us"
max = 10
unit = "us"
about = "cold start to lock"

[[spec]]
name = "lock_typical"
figure = "lock_int.freq_error_ppm"
max = 100
unit = "ppm"
corners = ["tt"]
about = "output frequency error"

[[spec]]
name = "lock_corners"
figure = "lock_int.freq_error_ppm"
max = 100
unit = "ppm"
about = "output frequency error"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 18
unit = "mW"
corners = ["tt"]
about = "supply power in lock"

[[spec]]
name = "combiner_matching"
figure = "combiner.weight_error_pct"
max = 5
unit = "%"
samples = 3
about = "largest weight error"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 10
unit = "ps"
stretch = true
corners = ["tt"]
about = "jitter at typical"
