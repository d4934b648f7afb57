* core as an extraction writes it: fingers, diffusions in either order, two fixed units and one DAC unit
.subckt core INP INN OUT VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X0 diode INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X1 tail INP diode VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X3 tail INN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X4 VDD diode diode VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X5 OUT diode VDD VDD sky130_fd_pr__pfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=4
X6 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X7 diode VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X8 VSS VBN diode VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X9 sink4 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X10 diode sign trim_sum VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends core
