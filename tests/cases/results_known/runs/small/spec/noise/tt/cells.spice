* The cells of bench noise
* core, extracted by Magic
.subckt core INP INN OUT
.ends core
* pixel
.subckt pixel COL
.ends pixel
