include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "ring"
extracted = "build/layout/ring.spice"

[[bench]]
name = "ring"
cell = ["ring", "bias"]

[[bench]]
name = "model"
cell = ["ring", "bias"]

[[bench]]
name = "lock_int"
cell = ["ring", "bias"]

[[bench]]
name = "power"
cell = ["ring", "bias"]

[[bench]]
name = "combiner"
cell = ["xorcomb"]

[[bench]]
name = "flow"

[[spec]]
name = "plate_low"
figure = "ring.plate_low_v"
min = 0
unit = "V"
samples = 2
about = "lowest open plate"

[[spec]]
name = "logic_route"
figure = "flow.route_violations"
max = 0
unit = "count"
corners = ["tt"]
about = "violations after routing"
