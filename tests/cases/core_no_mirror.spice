* core whose load is not a mirror on the diode node: the load roles map to nothing
.subckt core INP INN OUT VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xm1 diode INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=2
xm2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=2
xm3 diode VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10
xm4 OUT VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10
.ends core
