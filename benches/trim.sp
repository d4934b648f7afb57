Rowmend trim: all 63 levels, one dark readout each
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/dark_test.spice
.csparam stop_time={t_end}
.csparam read_time={t_read}

.control
set num_threads=1
save out vrefout
let levels = vector(64)
let code = 0
while code < 64
  alterparam code = $&code
  reset
  tran 1n $&stop_time 0 10n
  meas tran out_dark avg v(out) from=$&read_time to=$&stop_time
  meas tran reference avg v(vrefout) from=$&read_time to=$&stop_time
  let const.levels[const.code] = (out_dark - reference) * 1000 / 4
  let const.code = const.code + 1
end

* SIGNED LEVELS
* Codes 0 to 31 pull OUT down by 0 to 31 steps, and codes 32 to 63 raise it by 0 to 31.
let signed = vector(63)
let index = 0
while index < 31
  let signed[index] = levels[31 - index]
  let signed[32 + index] = levels[33 + index]
  let index = index + 1
end
let signed[31] = levels[0]
let zero_mismatch_mv = abs(levels[32] - levels[0])
let range_up_mv = signed[62] - signed[31]
let range_down_mv = signed[31] - signed[0]
let steps = abs(signed[1,62] - signed[0,61])
let step_mv = vecmax(steps)
let step_min_mv = vecmin(signed[1,62] - signed[0,61])
print range_up_mv range_down_mv step_mv step_min_mv zero_mismatch_mv

* TRANSFER FOR THE DATASHEET
* Signed code (-31 to 31) and level in mV, without an equals sign, so that no figure is read from them.
let index = 0
while index < 63
  let signed_code = index - 31
  let level = signed[index]
  echo "transfer $&signed_code $&level"
  let index = index + 1
end
.endc
.end
