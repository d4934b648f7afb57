pixel and column load readout
.param reset_width=500n flush_width=100n light=1.6n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref vdd iref 2u
xbias iref vbn 0 bias

* CONTROLS
* Two flushed resets of the same width, the first one before integration and the second one after the signal
* sample. Each opens with RSTD low and COL held at VREF for flush_width, as the column's TEST switch does.
vrst rst_drive 0 pwl(0 0 50n 0 51n {vdd} {51n+reset_width} {vdd} {52n+reset_width} 0
+ 2400n 0 2401n {vdd} {2401n+reset_width} {vdd} {2402n+reset_width} 0)
rrst rst_drive rst 1k
vrstd rstd_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0 {51n+flush_width} 0 {52n+flush_width} {vdd}
+ 2400n {vdd} 2401n 0 {2401n+flush_width} 0 {2402n+flush_width} {vdd})
rrstd rstd_drive rstd 1k
vtest test_drive 0 pwl(0 0 50n 0 51n {vdd} {51n+flush_width} {vdd} {52n+flush_width} 0
+ 2400n 0 2401n {vdd} {2401n+flush_width} {vdd} {2402n+flush_width} 0)
rtest test_drive test 1k
xtest col test vref 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsel sel_drive 0 pwl(0 0 1900n 0 1901n {vdd})
rsel sel_drive sel 1k

* LIGHT
ilight pd 0 pulse(0 {light} 800n 1n 1n 1u 10u)

* PIXEL AND COLUMN
xpixel col rst rstd sel pd vdd 0 pixel
xload col vbn 0 colload

* AMPLIFIER INPUT
* the resistor stands in for the closed loop's impedance at X, about (C_next + Cf)/(gm1 Cf)
xcs col x sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
rx x vref 25k
vref vref 0 0.635

* COLUMN CAPACITANCE PROBE
vprobe probe_col 0 dc 0.45 ac 1
xprobe_load probe_col vbn 0 colload
xprobe_pixel probe_col 0 probe_vdd 0 probe_pd probe_vdd 0 pixel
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
save v(col) v(pd) i(vdd) i(vprobe) i(vprobe_diode)

* LIGHT CALIBRATION
* The fall is measured from the first reset level. It is affine in the light, because SEL rising onto the
* low column pulls PD down through the follower's gate, so the passes after the first take the secant.
* Results are kept in the const plot, because every tran opens a plot of its own.
let light_now = 1.6e-9
let light_used = 0
let fall_used = 0
let light_before = 0
let fall_before = 0
repeat 3
  alterparam reset_width = 500n
  alterparam light = $&const.light_now
  reset
  tran 1n 4100n 0 1n
  meas tran pd_dark find v(pd) at=790n
  meas tran pd_signal find v(pd) at=2390n
  let const.light_before = const.light_used
  let const.fall_before = const.fall_used
  let const.light_used = const.light_now
  let const.fall_used = pd_dark - pd_signal
  let const.light_now = const.light_now * 0.25 / const.fall_used
  if const.light_before > 0
    let const.light_now = const.light_used + (0.25 - const.fall_used) * (const.light_used - const.light_before) / (const.fall_used - const.fall_before)
  end
end

* MAIN READOUT
meas tran col_signal find v(col) at=2390n
meas tran pd_pulse find v(pd) at=2900n
let last = length(time) - 1
let pd_reset = v(pd)[last]
let col_reset = v(col)[last]
meas tran col_before find v(col) at=3900n
let follower_gain = (col_reset - col_signal) / (pd_reset - pd_signal)
meas tran idd avg i(vdd) from=2000n to=4100n
let outside = abs(v(col) - col_reset) gt 0.25m
let after = time gt 2400n
let settle = vecmax(time * outside * after) - 2400.5n
let light_na = const.light_used*1e9
let fall = const.fall_used
print light_na fall pd_dark pd_signal pd_pulse pd_reset col_signal col_reset col_before follower_gain idd settle

* CAPACITANCE OF THE COLUMN AND THE PHOTODIODE
* The column probe carries the load cell and one pixel, so it also shows that the 1023 off rows are counted.
ac lin 1 1meg 1meg
let col_cap_pf = abs(imag(i(vprobe)))/(2*pi*1e6)*1e12
let photodiode_cap_ff = abs(imag(i(vprobe_diode)))/(2*pi*1e6)*1e15
print col_cap_pf photodiode_cap_ff
.endc
.end
