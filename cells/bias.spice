.subckt bias IREF VBN VBNS VSS

* DIODE
* gm/ID about 20 at 2 uA (0.125 uA/um), so every mirror of the unit sits near 0.1 V saturation
xdiode IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* OTA AND DAC FILTER
* 100 kohm works against the 2 pF decap and about 5 pF of tail and DAC gates on VBN. A held read recovers
* from a trim code load at about 1.2 us per e-fold at tt, 27 C and 1.8 V, slower than that RC alone, so the
* first dark read after a load waits as the datasheet's trim load row gives.
xfilter IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=108
xdecap VBN VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* SINK FILTER
* The sinks' own line, so that a column pulled into triode by an over-exposed pixel kicks neither the tail
* nor the DAC. The diode node between the two filters is held by the diode's 1/gm, about 25 kohm.
xfilter_sink IREF VBNS VSS sky130_fd_pr__res_high_po w=0.35 l=108
xdecap_sink VBNS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* WIRE ESTIMATES
cwire_vbn VBN VSS 20f
cwire_vbns VBNS VSS 20f
.ends bias
