.subckt scamp COL OUT VREF VREFOUT PHI1X PHI1O VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xnet COL X OUT DIODE VREF VREFOUT PHI1X PHI1O VDD VSS scnet
xcore VREF X OUT DIODE VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS core
.ends scamp

* The switched-capacitor network is a subcircuit of its own, so that the loop bench can break the loop at OUT.
.subckt scnet COL X OUT DIODE VREF VREFOUT PHI1X PHI1O VDD VSS

* SAMPLING CAPACITOR
* Four 200 fF units (w = l = 9.85 um) and a piece of about 85 fF. The piece matches Cgd2 and the X to OUT coupling
* of the extracted core (Cs = 4 Cf') and adds about 4% for the OTA's finite gain, 1/(A beta) with A near 42 dB and
* beta 0.15. It is sized so that the lowest gain (ff, 70 C, 1.7 V, low caps) and the highest (ss_cold) keep about
* the same margin to the gain row.
* Bottom plates (c1) face COL, a driven node, to keep their parasitic out of the ratio.
xcs1 X COL sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2 X COL sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs3 X COL sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs4 X COL sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs5 X COL sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* FEEDBACK CAPACITOR
xcf X OUT sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* RESET SWITCHES
* SX is minimum length and narrow, because its channel charge lands on X and is multiplied by 6 at OUT
xsx X PHI1X VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SO passes VREFOUT (1.52 V at 1.8 V), which an nfet cannot, so it is a pfet driven by an inverter. It is 4 um
* wide because the OTA's bare offset current flows through it during the reset and leaves OUT low by its drop.
xso OUT PHI1O_B VREFOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoinvn PHI1O_B PHI1O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsoinvp PHI1O_B PHI1O VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFFSET CANCELLATION
* The pair's and mirror's drain-voltage asymmetry (OUT at VREFOUT against the diode node) sets the OTA's
* systematic offset. Q sits at VREFOUT through the reset and moves to the diode node when PHI1O falls, after
* SX has opened, so CC takes from X a charge of CC (VREFOUT - DIODE) that cancels that offset and follows it
* over temperature and supply. 8.2 fF brings the die without mismatch to code 0 at tt. The pfet opens before the
* nfet closes on the same edge, so VREFOUT never touches the diode node.
xcc X Q sky130_fd_pr__cap_mim_m3_1 w=1.87 l=1.87
xqo Q PHI1O_B VREFOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqd Q PHI1O_B DIODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwire_x X VSS 5f
cwire_xout X OUT 2f
cwire_out OUT VSS 10f
cwire_q Q VSS 1f
.ends scnet
