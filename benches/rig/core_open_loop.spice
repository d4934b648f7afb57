* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_probe vdd_probe 0 {vdd}
iref vdd iref 2u
xbias iref vbn vbns 0 bias

* REFERENCE AND GAIN STIMULUS
.param vrefp=0.635
vref ref 0 {vrefp}
vgain ref inp_drive dc 0 ac 0
rinp inp_drive inp 1k

* OUTPUT SERVO
* INN follows OUT through a 1e9 H choke into 1 F, so the DC point sits at vtarget while the loop
* is open above a few uHz. It tracks ref rather than inp to keep the gain stimulus off INN.
vtarget target 0 {vdd - 0.278}

* OUTPUT LEVELS
* The dark level is VDD - 0.278 V (VREFOUT). A full trim code takes OUT 73.6 mV above it at ff, 70 C and
* 1.9 V (72.5 mV at 1.7 V), so the top is 74 mV above. The bottom is a full-scale read at the nominal gain
* (1.0 V) and a full code the other way (69 mV) below it.
.csparam out_top={vdd - 0.204}
.csparam out_bottom={vdd - 1.347}
.csparam out_dark={vdd - 0.278}
lservo out servo 1e9
cservo servo 0 1
bservo inn_drive 0 v = v(ref) + v(servo) - v(target)
rinn inn_drive inn 1k

* TRIM CODE
* vcode is the signed code; the bit sources decode it for the DC sweep over all 63 codes
vcode code 0 0
btrim5 trim5_drive 0 v = v(vdd)*u(v(code) - 0.5)
btrim4 trim4_drive 0 v = v(vdd)*(floor((abs(v(code)) + 0.25)/16) - 2*floor((abs(v(code)) + 0.25)/32))
btrim3 trim3_drive 0 v = v(vdd)*(floor((abs(v(code)) + 0.25)/8) - 2*floor((abs(v(code)) + 0.25)/16))
btrim2 trim2_drive 0 v = v(vdd)*(floor((abs(v(code)) + 0.25)/4) - 2*floor((abs(v(code)) + 0.25)/8))
btrim1 trim1_drive 0 v = v(vdd)*(floor((abs(v(code)) + 0.25)/2) - 2*floor((abs(v(code)) + 0.25)/4))
btrim0 trim0_drive 0 v = v(vdd)*(floor(abs(v(code)) + 0.25) - 2*floor((abs(v(code)) + 0.25)/2))
rtrim5 trim5_drive trim5 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* DEVICE UNDER TEST
xcore inp inn out diode vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd_core 0 core

* CAPACITANCE PROBE
* a second core whose pins copy the first one's operating point, with AC drive only on its own pins
eprobe_inp probe_inp 0 inp 0 1
eprobe_inn probe_inn_drive 0 inn 0 1
vprobe_inn probe_inn_drive probe_inn dc 0 ac 0
eprobe_out probe_out_drive 0 out 0 1
vprobe_out probe_out_drive probe_out dc 0 ac 0
xprobe probe_inp probe_inn probe_out probe_diode vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd_probe 0 core
