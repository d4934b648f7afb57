include = "tests/cases/results_known/small.limits.toml"

[[spec]]
name = "lag"
figure = "frames.lag_pct"
max = 1
unit = "%"
about = "Lag of a dark frame"

[[spec]]
name = "trim_step_dies"
figure = "trim.step_mv"
max = 0.8
unit = "mV"
samples = 30
corners = ["tt"]
about = "Largest trim step on each die"

[[spec]]
name = "column_load"
figure = "pixel_column.col_cap_pf"
min = 1.9
max = 2.1
unit = "pF"
about = "Capacitance on COL"
