* pixel
.subckt pixel COL RST RSTD SEL PD VDD VSS
xfollower VDD PD SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect COL SEL SOURCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pixel

* colload
.subckt colload COL VBNS HOLD VHOLD VDD VSS
xsink COL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrows COL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1023
cwire_col COL VSS 1.6p
.ends colload

* bias
.subckt bias IREF VBN VBNS VSS
xdiode IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfilter IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=108
.ends bias

* core
.subckt core INP INN OUT VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1 diode INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3 diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm4 OUT diode VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends core
