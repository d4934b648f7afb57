.subckt replica VHOLD RSTR RSTDR XFER VDD VSS

* PIXEL COPIES
* 256 copies of the pixel's reset node: reset device, photodiode, follower gate and wire, so the copies reset
* to the pixel's own level with the pixel's timing. The same device widths keep the pixel's narrow-width
* threshold. mult scales the kit's mismatch draw to the copies, which m= alone would give the draw of one.
* The followers' sources and drains sit at VDD, because a floating source charges slowly through the device
* and pulls the node up with it.
xreset RSTDR RSTR COPIES VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256 mult=256
xphotodiode VSS COPIES sky130_fd_pr__diode_pw2nd_05v5 area=1354.24 perim=2355.2
xfollower VDD COPIES VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=256 mult=256

* TRANSFER
* Like the pixel's photodiode, the copies droop after their reset through the kit's junction leakage, about
* 0.2 mV/us at 70 C, which a COL held through a long hold would follow. After each reset XFER joins the copies
* to a hold capacitor on VHOLD until the hold has drawn its charge, and VHOLD then keeps that level while the
* copies droop and reset again. XFER must stay high through the first reset after power-up, so that the
* hold capacitor starts at the copies' level.
xtransfer COPIES XFER_B VHOLD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n XFER_B XFER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p XFER_B XFER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* WIRE ESTIMATES
* 0.3 fF a copy, as on the pixel's photodiode
cwire_replica COPIES VSS 76.8f
cwire_vhold VHOLD VSS 10f
.ends replica
