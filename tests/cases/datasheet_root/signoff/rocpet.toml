include = "signoff/rocpet.limits.toml"

[[bench]]
name = "lane"
command = "true"
cell = ["slicer"]

[[bench]]
name = "train"
command = "true"
cell = ["slicer"]

[[bench]]
name = "serpe"
command = "true"
cell = ["ser2_pe"]

[[bench]]
name = "logic"
command = "true"
no_corners = "RTL"

[[spec]]
name = "pe_gap"
figure = "serpe.min_gap_ps"
min = 0
unit = "ps"
corners = ["ss"]
about = "smallest gap between the sampling clocks"

[[spec]]
name = "tap_step"
figure = "train.tap1_step_ps"
max = 1
unit = "ps"
about = "largest tap-1 code step"
