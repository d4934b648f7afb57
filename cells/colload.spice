.subckt colload COL VBNS HOLD VHOLD VCLAMP VDD VSS

* SINK
* two copies of the bias unit for 4 uA; L = 4 keeps the sink's output resistance high down to 0.2 V on COL.
* VBNS is the sinks' own line, so an over-exposed column that drops them into triode kicks no OTA bias.
xsink1 COL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2 COL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* HOLD FOLLOWER
* A copy of the pixel's follower and select device, gate on the replica's reset level, so a held COL sits at
* the pixel's own dark level. The gate stays on VHOLD and HOLD switches the select copy, so VHOLD sees only
* the follower's change of channel charge and never charges a gate from VSS.
xhold_follower VDD VHOLD HOLD_SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_select COL HOLD HOLD_SOURCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOW CLAMP
* Stops an over-exposed COL near 0.08 V at ff_hot. A column pulled to VSS brings the unselected rows' select
* devices to the edge of conduction, and their channel charge then moves each row's follower source and,
* through its gate, PD. VCLAMP sits 0.8 V below VHOLD and the clamp is the follower's kind of device, so it
* follows the dark level over the corners and leaves every in-range read alone.
xclamp VDD VCLAMP COL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTHER ROWS
* the 1023 unselected rows' select devices (their drains load COL), one kit device with m=. Separate
* instances give the same offset but take 14 s of CPU a readout instead of 0.84 s. ngspice honours this m=
* (0.342 pF against 1023 times 0.334 fF at tt), and the column_load row fails if it is ever dropped.
xrows COL VSS ROWS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1023

* WIRE ESTIMATES
* 1024 rows at a 3 um pitch on metal 2, about 0.5 fF/um
cwire_col COL VSS 1.6p
cwire_hold HOLD_SOURCE VSS 0.2f
.ends colload
