.subckt pixel COL RST RSTD SEL PD VDD VSS

* RESET
* Flushed reset. With RSTD low and RST at VDD the device carries about 90 uA (gm/ID table, tt), so PD is
* at VSS within a few nanoseconds whatever it held. RSTD back at VDD then ends the reset softly in weak
* inversion from that same start. L = 0.5 keeps its off leakage below the photodiode's own.
xreset RSTD RST PD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FOLLOWER
* 4 uA at 2 um gives gm near 60 uS, so COL settles in tens of ns on 2 pF; its gate adds under 1 fF to PD
xfollower VDD PD SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SELECT
xselect COL SEL SOURCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHOTODIODE
* 2.3 um square gives 5.1 fF at 1.1 V of reverse bias (tt)
xphotodiode VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=5.29 perim=9.2

* WIRE ESTIMATES
cwire_pd PD VSS 0.3f
cwire_source SOURCE VSS 0.2f
.ends pixel
