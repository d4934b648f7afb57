pixel and column load readout
.param reset_width=500n flush_width=100n light=1.6n t0=600n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref vdd iref 2u
xbias iref vbn vbns 0 bias

* CONTROLS
* Two flushed resets of the same width, the first one before integration and the second one after the signal
* sample. Each opens with RSTD low for flush_width while HOLD holds COL at the replica's level. HOLD is high
* until SEL rises, as whenever no row is selected. The replica
* resets from power-up with XFER high until the first flush ends, and again before the second hold.
vrst rst_drive 0 pwl(0 0 {t0+50n} 0 {t0+51n} {vdd} {t0+51n+reset_width} {vdd} {t0+52n+reset_width} 0
+ {t0+2400n} 0 {t0+2401n} {vdd} {t0+2401n+reset_width} {vdd} {t0+2402n+reset_width} 0)
rrst rst_drive rst 1k
vrstd rstd_drive 0 pwl(0 {vdd} {t0+50n} {vdd} {t0+51n} 0 {t0+51n+flush_width} 0 {t0+52n+flush_width} {vdd}
+ {t0+2400n} {vdd} {t0+2401n} 0 {t0+2401n+flush_width} 0 {t0+2402n+flush_width} {vdd})
rrstd rstd_drive rstd 1k
vhold hold_drive 0 pwl(0 {vdd} {t0+1900n} {vdd} {t0+1901n} 0
+ {t0+2400n} 0 {t0+2401n} {vdd} {t0+2401n+flush_width} {vdd} {t0+2402n+flush_width} 0)
rhold hold_drive hold 1k

* REPLICA
vrstr rstr_drive 0 pwl(0 {vdd} {t0-50n} {vdd} {t0-48n} 0
+ {t0+1801n} 0 {t0+1803n} {vdd} {t0+2301n} {vdd} {t0+2303n} 0)
rrstr rstr_drive rstr 1k
vrstdr rstdr_drive 0 pwl(0 0 100n 0 102n {vdd} {t0+1801n} {vdd} {t0+1803n} 0 {t0+1901n} 0 {t0+1903n} {vdd})
rrstdr rstdr_drive rstdr 1k
vxfer xfer_drive 0 pwl(0 {vdd} {t0+51n+flush_width} {vdd} {t0+53n+flush_width} 0
+ {t0+2305n} 0 {t0+2307n} {vdd} {t0+2401n+flush_width} {vdd} {t0+2403n+flush_width} 0)
rxfer xfer_drive xfer 1k
xreplica vhold rstr rstdr xfer vdd 0 replica

.include rig/clamp_level.spice
vsel sel_drive 0 pwl(0 0 {t0+1900n} 0 {t0+1901n} {vdd})
rsel sel_drive sel 1k

* LIGHT
ilight pd 0 pulse(0 {light} {t0+800n} 1n 1n 1u 10u)

* PIXEL AND COLUMN
xpixel col rst rstd sel pd vdd 0 pixel
xload col vbns hold vhold vclamp vdd 0 colload

* AMPLIFIER INPUT
* the resistor stands in for the closed loop's impedance at X, about (C_next + Cf)/(gm1 Cf)
xcs col x sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
rx x vref 25k
vref vref 0 0.635

* COLUMN CAPACITANCE PROBE
vprobe probe_col 0 dc 0.45 ac 1
xprobe_load probe_col vbns 0 vhold vclamp vdd 0 colload
xprobe_pixel probe_col 0 probe_vdd 0 probe_pd probe_vdd 0 pixel
vprobe_pd probe_pd 0 1.1
vprobe_vdd probe_vdd 0 {vdd}
vprobe_cs probe_cs 0 dc 0.45 ac 1
xprobe_cs probe_cs 0 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* PHOTODIODE PROBE
vprobe_diode probe_diode 0 dc 1.1 ac 1
xprobe_diode 0 probe_diode sky130_fd_pr__diode_pw2nd_05v5 area=5.29 perim=9.2

* DARK CURRENT PROBE
* An unselected pixel out of reset whose PD a source holds at the dark level, so the source carries the
* node's whole leakage and, in the .ac, its capacitance.
vdark_pd dark_pd 0 dc 1.3 ac 1
vdark_col dark_col 0 0.6
xdark_pixel dark_col 0 probe_vdd 0 dark_pd probe_vdd 0 pixel

.ic v(pd)=0.9
.csparam time_stop={t0+4100n}
.csparam time_dark={t0+790n}
.csparam time_signal={t0+2390n}
.csparam time_pulse={t0+2900n}
.csparam time_before={t0+3900n}
.csparam time_window={t0+2000n}
.csparam time_step={t0+2400n}
.csparam time_step_mid={t0+2400.5n}

.control
set num_threads=1
save v(col) v(pd) i(vdd) i(vprobe) i(vprobe_diode) i(vdark_pd)

* LIGHT CALIBRATION
* The fall is measured from the first reset level. It is affine in the light, because SEL rising onto the
* low column pulls PD down through the follower's gate, so the passes after the first take the secant.
* Results are kept in the const plot, because every tran opens a plot of its own.
let light_now = 1.6e-9
let light_used = 0
let fall_used = 0
let light_before = 0
let fall_before = 0
let gain_kept = 0
let col_clamped = 0
let col_top_fall = 0
let dark_current_kept = 0
repeat 3
  alterparam reset_width = 500n
  alterparam light = $&const.light_now
  reset
  tran 1n $&time_stop 0 1n
  meas tran pd_dark find v(pd) at=$&time_dark
  meas tran pd_signal find v(pd) at=$&time_signal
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
meas tran col_signal find v(col) at=$&time_signal
meas tran pd_pulse find v(pd) at=$&time_pulse
let last = length(time) - 1
let pd_reset = v(pd)[last]
let col_reset = v(col)[last]
meas tran col_before find v(col) at=$&time_before
let follower_gain = (col_reset - col_signal) / (pd_reset - pd_signal)
let const.gain_kept = follower_gain
meas tran idd avg i(vdd) from=$&time_window to=$&time_stop
let outside = abs(v(col) - col_reset) gt 0.25m
let after = time gt $&time_step
let settle = vecmax(time * outside * after) - $&time_step_mid
let light_na = const.light_used*1e9
let fall = const.fall_used
print light_na fall pd_dark pd_signal pd_pulse pd_reset col_signal col_reset col_before follower_gain idd settle

* DARK CURRENT
* The probe's PD sits at the reset level of the readout above. gmin drops to 1e-18 for this operating point,
* because 1e-15 across each of PD's junctions would add a few fA to the kit's 14 fA at 27 C.
alter vdark_pd dc = $&pd_reset
option gmin=1e-18
op
let dark_current_fa = -i(vdark_pd)*1e15
let const.dark_current_kept = dark_current_fa
print dark_current_fa

* CAPACITANCE OF THE COLUMN AND THE PHOTODIODE
* The column probe carries the load cell and one pixel, so it also shows that the 1023 off rows are counted.
ac lin 1 1meg 1meg
let col_cap_pf = abs(imag(i(vprobe)))/(2*pi*1e6)*1e12
let photodiode_cap_ff = abs(imag(i(vprobe_diode)))/(2*pi*1e6)*1e15
let pd_cap_ff = abs(imag(i(vdark_pd)))/(2*pi*1e6)*1e15
print col_cap_pf photodiode_cap_ff pd_cap_ff

* DARK SIGNAL
* The dark current over PD's capacitance, at COL through the follower, and the longest exposure whose dark
* signal stays within 1% of full scale (2.5 mV at COL).
let dark_rate_mv_us = const.dark_current_kept/pd_cap_ff*1e-3*const.gain_kept
let dark_exposure_us = 2.5/dark_rate_mv_us
print dark_rate_mv_us dark_exposure_us

* LOW CLAMP AT THE TOP OF THE RANGE
* A read whose COL falls at least 1.05 times full scale, with the clamp as built and again with VCLAMP at
* VSS. The light comes from the calibration's last secant at the follower's gain and aims at 1.12 times, so
* the fall is printed as well.
option gmin=1e-15
let fall_top = 0.28 / const.gain_kept
let light_top = const.light_used + (fall_top - const.fall_used) * (const.light_used - const.light_before) / (const.fall_used - const.fall_before)
alterparam light = $&light_top
alterparam clamp_on = 1
reset
tran 1n $&time_stop 0 1n
meas tran col_top_clamped find v(col) at=$&time_signal
let const.col_clamped = col_top_clamped
let const.col_top_fall = v(col)[length(time) - 1] - col_top_clamped
alterparam clamp_on = 0
reset
tran 1n $&time_stop 0 1n
meas tran col_top_free find v(col) at=$&time_signal
let clamp_pull_mv = (const.col_clamped - col_top_free)*1e3
let col_top_fall_mv = const.col_top_fall*1e3
print col_top_fall_mv clamp_pull_mv
.endc
.end
