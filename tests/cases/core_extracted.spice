* core, extracted by Magic
.subckt core INP INN OUT VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X0 a_13_7# INP tail__1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X1 tail__2 INN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X2 tail__1 INP a_13_7#__3 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=18 l=4
X3 OUT__2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X4 tail tail tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X5 VDD a_13_7# a_13_7# VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X6 OUT a_13_7# VDD VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X7 a_13_7# a_13_7# VDD VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X8 VDD a_13_7# OUT VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X10 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X11 a_13_7# VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
Rw0 tail tail__1 1.2
Rw1 tail tail__2 0.8
Rw2 OUT OUT__2 0.5
Rw3 a_13_7# a_13_7#__3 0.7
Cw0 OUT VSS 1.2f
Cw1 INN OUT 0.05f
.ends core
