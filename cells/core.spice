.subckt core INP INN OUT DIODE VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* TAIL
* six copies of the bias unit for 12 uA; weak inversion keeps the saturation voltage near 0.1 V
xtail0 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT PAIR
* L = 4 is where the lvt device's gm/gds stops growing (about 200), which sets the open-loop gain.
* 24 um a side (96 um2, 0.79 mV pair sigma) at 6 uA gives gm/ID 17 and keeps Cp near 0.3 pF.
xm1a DIODE INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1b DIODE INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1c DIODE INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1d DIODE INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2c OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2d OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOAD MIRROR
* 400 um2 a side puts the mirror's share of the offset at 0.37 mV at the input (gm3/gm1 0.9).
* At 0.06 uA/um the pfet sits in weak inversion, so M4 keeps gm/gds near 470 down to 0.3 V of VSD.
xm3a DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm3b DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm4a OUT DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm4b OUT DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* FIXED UNITS
* Fourteen DAC sites of the array once carried fixed units that cancelled the systematic offset. The SC
* network now cancels it with a charge taken from the diode node (scamp.spice), so their drains sit on VSS and
* they stay only to keep the array's 45 sites point-symmetric.
xfixed_0 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_4 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_5 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_6 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_7 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_8 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_9 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_10 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_11 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_12 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_13 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM SWITCH DRIVERS
xinv_sign_n sign_b TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_sign_p sign_b TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf_sign_n sign sign_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_sign_p sign sign_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv4_n enable4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv4_p enable4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf4_n enable4 enable4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf4_p enable4 enable4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv3_n enable3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3_p enable3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3_n enable3 enable3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf3_p enable3 enable3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv2_n enable2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p enable2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf2_n enable2 enable2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2_p enable2 enable2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv1_n enable1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p enable1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf1_n enable1 enable1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf1_p enable1 enable1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv0_n enable0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0_p enable0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf0_n enable0 enable0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf0_p enable0 enable0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SIGN STEERING
* the selected node holds the summed sink current, so the on switch also acts as a cascode for it
xsteer_diode DIODE sign trim_sum VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_out OUT sign_b trim_sum VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENABLE SWITCHES
xenable4 trim_sum enable4 sink4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable3 trim_sum enable3 sink3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable2 trim_sum enable2 sink2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable1 trim_sum enable1 sink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenable0 trim_sum enable0 sink0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UNIT SINKS
* W = 1 L = 16 gives about 28 nA from VBN at tt, a step near 0.5 mV at COL with the offset factor of 1.7.
* The long channel keeps the unit flat from 0.35 V to 1.5 V of drain.
xsink4_0 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_1 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_2 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_3 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_4 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_5 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_6 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_7 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_8 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_9 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_10 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_11 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_12 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_13 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_14 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4_15 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsink3_0 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_1 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_2 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_3 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_4 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_5 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_6 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3_7 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsink2_0 sink2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2_1 sink2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2_2 sink2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2_3 sink2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsink1_0 sink1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1_1 sink1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsink0_0 sink0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core
