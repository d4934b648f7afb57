* The cells of bench residual
* core, extracted by Magic
.subckt core INP INN OUT
.ends core
* pixel
.subckt pixel COL
.ends pixel
