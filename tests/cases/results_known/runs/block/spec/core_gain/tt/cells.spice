* The cells of bench core_gain
* core, extracted by Magic
.subckt core INP INN OUT
.ends core
