* The cells of bench step
* core, extracted by Magic
.subckt core INP INN OUT
.ends core
* pixel
.subckt pixel COL
.ends pixel
