pixel and column load readout
.param reset_width=200n light=1.6n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref vdd iref 2u
xbias iref vbn 0 bias

* CONTROLS
* two reset pulses of the same width, the first one before integration and the second one after the signal sample
vrst rst_drive 0 pwl(0 0 50n 0 51n {vdd} {51n+reset_width} {vdd} {52n+reset_width} 0
+ 2400n 0 2401n {vdd} {2401n+reset_width} {vdd} {2402n+reset_width} 0)
rrst rst_drive rst 1k
vsel sel_drive 0 pwl(0 0 1900n 0 1901n {vdd})
rsel sel_drive sel 1k

* LIGHT
ilight pd 0 pulse(0 {light} 700n 1n 1n 1u 10u)

* PIXEL AND COLUMN
xpixel col rst sel pd vdd 0 pixel
xload col vbn 0 colload

* AMPLIFIER INPUT
* the resistor stands in for the closed loop's impedance at X, about (C_next + Cf)/(gm1 Cf)
xcs col x sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
rx x vref 25k
vref vref 0 0.66

* COLUMN CAPACITANCE PROBE
vprobe probe_col 0 dc 0.45 ac 1
xprobe_load probe_col vbn 0 colload
xprobe_pixel probe_col 0 0 probe_pd probe_vdd 0 pixel
vprobe_pd probe_pd 0 1.1
vprobe_vdd probe_vdd 0 {vdd}
vprobe_cs probe_cs 0 dc 0.45 ac 1
xprobe_cs probe_cs 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* PHOTODIODE PROBE
vprobe_diode probe_diode 0 dc 1.1 ac 1
xprobe_diode 0 probe_diode sky130_fd_pr__diode_pw2nd_05v5 area=5.29 perim=9.2

.ic v(pd)=0.9

.control
set num_threads=1
save v(col) v(pd) i(vdd)

* LIGHT CALIBRATION
* the fall is measured from the first reset level, and two passes bring it to 0.25 V within a millivolt
let width = 200n
let t_pulse = 2400n + width
let light_now = 1.6e-9
repeat 3
  alterparam reset_width = $&width
  alterparam light = $&light_now
  reset
  tran 1n 3800n 0 1n
  meas tran pd_dark find v(pd) at=690n
  meas tran pd_signal find v(pd) at=2390n
  let fall = pd_dark - pd_signal
  let light_used = light_now
  let light_now = light_now * 0.25 / fall
end

* MAIN READOUT
meas tran col_signal find v(col) at=2390n
meas tran pd_pulse find v(pd) at=$&t_pulse
let last = length(time) - 1
let pd_reset = v(pd)[last]
let col_reset = v(col)[last]
meas tran col_before find v(col) at=3600n
let gain = (col_reset - col_signal) / (pd_reset - pd_signal)
let pd_cap = light_used * 1u / fall
meas tran idd avg i(vdd) from=2000n to=3800n
let outside = abs(v(col) - col_reset) gt 0.25m
let after = time gt 2400n
let settle = vecmax(time * outside * after) - 2400.5n
echo "light_na = $&light_used"
print light_used fall pd_dark pd_signal pd_pulse pd_reset col_signal col_reset col_before gain pd_cap idd settle
.endc
.end
