Rowmend noise: noise at COL of a dark readout, an estimate from .noise
.include rig/supply.spice
.include rig/amplify_column.spice
.include rig/trim_static.spice
.include rig/pixel_readout.spice
.csparam stop_time={t_end}
.csparam read_time={t_read}
.param code=0 light=0

* CORE
xcore vref x out diode vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss core

* FEEDBACK FACTOR PROBE
* A current into OUT moves X by Cf'/(Cs + Cf' + Cp) of OUT, so v(out)/v(x) is the gain from a level sampled on X to OUT.
ifeedback vss out dc 0 ac 0

* ngspice runs no .noise under KLU, so Sparse is asked for in case KLU is the default.
.options sparse

.control
set num_threads=1
save v(pd) v(col) v(x) v(out) v(vdd_source)

* LEVELS KEPT ACROSS PLOTS
let pd_level = 0
let col_level = 0
let out_level = 0
let supply = 0
let tie_level = 0
let noise_gain = 0

* DARK READOUT
* Devices make no noise in a transient, so the readout only sets the levels for .noise.
alter rtie_cf = 1e15
alter rtie_pd = 1e15
tran 1n $&stop_time
meas tran pd_read avg v(pd) from=$&read_time to=$&stop_time
meas tran col_read avg v(col) from=$&read_time to=$&stop_time
meas tran x_read avg v(x) from=$&read_time to=$&stop_time
meas tran out_read avg v(out) from=$&read_time to=$&stop_time
let const.pd_level = pd_read
let const.col_level = col_read
let const.out_level = out_read
let const.tie_level = x_read - out_read
let const.supply = v(vdd_source)[0]

* AMPLIFY PHASE
* ngspice counts the photodiode's gmin current (1.5 pA) as shot noise, which the PD tie turns into
* about 90 uV at COL. gmin is lowered to 1 fS, so that only the model's own dark current is counted.
option gmin=1e-15
alter vrst dc = 0
alter vrstd dc = $&const.supply
alter vhold dc = 0
alter vsel dc = $&const.supply
alter vrstr dc = 0
alter vrstdr dc = $&const.supply
alter vphi1x dc = 0
alter vphi1o dc = 0
alter vtie_pd dc = $&const.pd_level
alter vtie_cf dc = $&const.tie_level
alter rtie_cf = 1e9
alter rtie_pd = 1e9
op
let col_op_error_mv = (v(col) - const.col_level)*1000
let out_op_error_mv = (v(out) - const.out_level)*1000
echo "col_op_error_mv = $&col_op_error_mv"
echo "out_op_error_mv = $&out_op_error_mv"
if abs(col_op_error_mv) > 10 | abs(out_op_error_mv) > 10
  echo "Error: the operating point for .noise lies more than 10 mV from the dark readout"
  quit 1
end

* FEEDBACK FACTOR
* 20 kHz lies well above the tie's corner (0.8 kHz) and below the loop's crossing.
delete all
alter ifeedback ac = 1
ac lin 1 20k 20k
let const.noise_gain = mag(v(out)/v(x))
alter ifeedback ac = 0

* AMPLIFY NOISE
alter vref ac = 1
noise v(out) vref dec 50 10 10g
setplot previous
wrdata noise_amplify.txt onoise_spectrum

* RESET NOISE ON X
alter vphi1x dc = $&const.supply
alter vphi1o dc = $&const.supply
noise v(x) vref dec 50 10 10g
setplot previous
wrdata noise_reset.txt onoise_spectrum

* COLUMN NOISE AT THE SIGNAL SAMPLE
* The signal sample freezes COL's noise on Cs, and the amplify phase sees it again at OUT. All of it is
* counted, although the part below about 100 kHz is correlated with the amplify phase's own.
noise v(col) vref dec 50 10 10g
setplot previous
wrdata noise_column.txt onoise_spectrum

echo "noise_gain = $&const.noise_gain"
.endc
.end
