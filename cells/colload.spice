.subckt colload COL VBN VSS

* SINK
* two copies of the bias unit for 4 uA; L = 4 keeps the sink's output resistance high down to 0.2 V on COL
xsink1 COL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2 COL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* OTHER ROWS
* the 1023 unselected rows' select devices (their drains load COL), one kit device with m=. Separate
* instances give the same offset but take 14 s of CPU a readout instead of 0.84 s. ngspice honours this m=
* (0.342 pF against 1023 times 0.334 fF at tt), and the column_load row fails if it is ever dropped.
xrows COL VSS ROWS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1023

* WIRE ESTIMATE
* 1024 rows at a 3 um pitch on metal 2, about 0.5 fF/um
cwire_col COL VSS 1.6p
.ends colload
