* core as a flat extraction might give it: renumbered devices, fingers of unequal size, nets named x1_n
.subckt core INP INN OUT VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X0 a_13_7# INP x1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X1 OUT INN x1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X2 a_13_7# INP x1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=75 l=2
X3 OUT INN x1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X4 a_13_7# a_13_7# VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X5 OUT a_13_7# VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X6 a_13_7# a_13_7# VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X7 OUT a_13_7# VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X8 x1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
C0 OUT VSS 1.2f
.ends core
