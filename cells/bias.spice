.subckt bias IREF VBN VSS

* DIODE
* gm/ID about 20 at 2 uA (0.125 uA/um), so every mirror of the unit sits near 0.1 V saturation
xdiode IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NOISE FILTER
* 100 kohm works against the 2 pF decap and about 6 pF of sink, tail and DAC gates on VBN, so the pole sits
* near 0.2 MHz. VBN recovers from a trim code load with a time constant of about 0.8 us, hence the 3 us wait.
xfilter IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=108
xdecap VBN VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* WIRE ESTIMATE
cwire_vbn VBN VSS 20f
.ends bias
