Rowmend loop: loop gain of the amplify phase at OUT by Tian's method, at the dark and the bright level
.include rig/supply.spice
.include rig/amplify_column.spice
.include rig/trim_static.spice
.include rig/pixel_readout.spice
.csparam stop_time={t_end}
.csparam read_time={t_read}
.param code=0 light=0
.csparam supply={vdd}

* CORE
xcore vref x out_core diode vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss core

* TIAN PROBE
* The loop is broken where the core drives OUT, with the core on the driving side and scnet and C_next loaded.
vprobe out out_core dc 0 ac 0
iprobe vss out dc 0 ac 0

.control
set num_threads=1
save v(pd) v(col) v(x) v(out) v(out_core) i(vprobe)

* LEVELS KEPT ACROSS PLOTS
let pd_level = 0
let x_level = 0
let out_level = 0
let out_meant = 0
let tie_level = 0
let drop = 0

* DARK READOUT
alter rtie_cf = 1e15
alter rtie_pd = 1e15
tran 1n $&stop_time
meas tran pd_read avg v(pd) from=$&read_time to=$&stop_time
meas tran x_read avg v(x) from=$&read_time to=$&stop_time
meas tran out_read avg v(out) from=$&read_time to=$&stop_time
let const.pd_level = pd_read
let const.x_level = x_read
let const.out_level = out_read

* AMPLIFY PHASE
alter vrst dc = 0
alter vrstd dc = $&supply
alter vhold dc = 0
alter vsel dc = $&supply
alter vrstr dc = 0
alter vrstdr dc = $&supply
alter vphi1x dc = 0
alter vphi1o dc = 0
alter vtie_pd dc = $&const.pd_level
alter rtie_cf = 1e9
alter rtie_pd = 1e9

* DARK AND BRIGHT LEVELS
* The bright level is 1 V lower at OUT, with COL and PD back at their reset level.
foreach level dark bright
  let const.out_meant = const.out_level - const.drop
  let const.drop = const.drop + 1

  * OPERATING POINT
  * One correction of the tie source takes out the OTA's input shift, several mV at the bright level.
  let const.tie_level = const.x_level - const.out_meant
  alter vtie_cf dc = $&const.tie_level
  op
  let const.tie_level = const.tie_level + v(out) - const.out_meant
  alter vtie_cf dc = $&const.tie_level
  op
  let out_op_error_mv = (v(out) - const.out_meant)*1000
  echo "out_op_error_{$level}_mv = $&out_op_error_mv"
  if abs(out_op_error_mv) > 10
    echo "Error: OUT lies more than 10 mV from its $level level in the loop's operating point"
    quit 1
  end

  * VOLTAGE INJECTION
  alter iprobe ac = 0
  alter vprobe ac = 1
  ac dec 50 10k 10g
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 10k 10g
  let drive = {$voltage_plot}.out_core
  let load = {$voltage_plot}.out
  let current = i(vprobe)
  wrdata loop_{$level}.txt real(drive) imag(drive) real(load) imag(load) real(current) imag(current)
end
.endc
.end
