kind = "analog"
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

[[spec]]
name = "open_loop_gain_bottom"
figure = "core_gain.gain_bottom_db"
min = 37.2
unit = "dB"
about = "Open-loop gain of the core"
