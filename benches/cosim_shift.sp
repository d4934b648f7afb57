Trim register co-simulation: one code shifted in from power-up

.param code=37

.include rig/trim_sequence.spice
.include rig/trim_logic.spice

* TRIM INPUT LOADS
cload5 trim5 0 20f
cload4 trim4 0 20f
cload3 trim3 0 20f
cload2 trim2 0 20f
cload1 trim1 0 20f
cload0 trim0 0 20f

.csparam supply={vdd}
.csparam loaded_time={t_loaded}
.csparam stop_time={t_loaded + 0.2u}

.save v(clk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
* The analysis runs here and only once, because a second d_cosim run in one process finds no ports.
tran 1n $&stop_time

* LEVELS AFTER THE LOAD
let half = 0.5*supply
meas tran level5 find v(trim5) at=$&loaded_time
meas tran level4 find v(trim4) at=$&loaded_time
meas tran level3 find v(trim3) at=$&loaded_time
meas tran level2 find v(trim2) at=$&loaded_time
meas tran level1 find v(trim1) at=$&loaded_time
meas tran level0 find v(trim0) at=$&loaded_time
meas tran last_clock when v(clk)=$&half rise=6

* BITS AND CODE
let bit5 = level5 gt half
let bit4 = level4 gt half
let bit3 = level3 gt half
let bit2 = level2 gt half
let bit1 = level1 gt half
let bit0 = level0 gt half
let code_read = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0

* A level away from both rails means an unknown or unsettled output.
let off_rail = 0
foreach level level5 level4 level3 level2 level1 level0
  let off_rail = off_rail + (($level gt 0.1*supply) and ($level lt 0.9*supply))
end

let last_clock_us = last_clock*1e6
let loaded_us = loaded_time*1e6
foreach figure bit5 bit4 bit3 bit2 bit1 bit0 code_read off_rail last_clock_us loaded_us
  print $figure
end
.endc

.end
