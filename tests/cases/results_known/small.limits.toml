# A small locked part for the results tests: three corners and five rows.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.7
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.9
temp = 70

[[spec]]
name = "gain"
figure = "step.gain"
min = 3.88
max = 4.12
about = "Gain from COL to OUT"

[[spec]]
name = "trim_residual"
figure = "residual.residual_mv"
min = -2.0
max = 2.0
unit = "mV"
samples = 30
statistic = "3sigma"
at = { temp = [0, 70] }
about = "Residual after the trim search, |mean| + 3 sigma"

[[spec]]
name = "trim_residual_stretch"
figure = "residual.residual_mv"
min = -1.0
max = 1.0
unit = "mV"
samples = 30
statistic = "3sigma"
at = { temp = [0, 70] }
stretch = true
about = "Stretch: the residual within 1 mV"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 500
unit = "uV"
about = "Noise at COL"

[[spec]]
name = "model_offset"
figure = "model.error_mv"
max = 0.3
unit = "mV"
corners = ["tt"]
about = "Model against the transistors"
