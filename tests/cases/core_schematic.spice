* core as a schematic: one device a role
.subckt core INP INN OUT VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xm1 diode INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm3 diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=20
+ l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 OUT diode VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer OUT TRIM5 sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core
