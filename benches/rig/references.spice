* REFERENCES
.param vref=0.635 vrefout_drop=0.278 iref=2u edge=2n
* VREFOUT is referred to VDD, so OUT's dark level keeps M4's source-drain voltage, and the pair's drain
* voltages keep their balance, over the supply range. Both references ramp with the supply, because VREFOUT
* above VDD forward biases SO's source and M4's drains into the n-well.
* VREF and VREFOUT split the headroom so that M2 at the bottom of the swing and M4 at the top keep about
* the same open-loop gain at ff, 70 C and 1.7 V, and the tail keeps about 20 mV at ss and 0 C.
.param vrefout={vdd - vrefout_drop}
vss vss 0 0
iref vdd iref {iref}
vref vref_source 0 pwl(0 {supply_start*vref} {t_power} {vref})
rref vref_source vref 100
vrefout vrefout_source 0 pwl(0 {supply_start*vrefout} {t_power} {vrefout})
rrefout vrefout_source vrefout 100

* REPLICA DARK PIXEL
* One for the sensor. Its controls come with each bench's row timing.
xreplica vhold rstr rstdr xfer vdd vss replica
rrstr rstr_source rstr 1k
rrstdr rstdr_source rstdr 1k
rxfer xfer_source xfer 1k

.include clamp_level.spice

* NEXT STAGE
cnext out vss 0.5p
