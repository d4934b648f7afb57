* The cells of bench pixel_column
* pixel
.subckt pixel COL
.ends pixel
* colload
.subckt colload COL
.ends colload
