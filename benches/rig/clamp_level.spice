* COLUMN CLAMP LEVEL
* The bench stands in for the sensor's edge, which makes VCLAMP from the buffered VHOLD, so that the clamp
* follows the dark level over the corners. The source reads VHOLD without loading it, and clamp_on = 0
* puts VCLAMP at VSS.
.param clamp_drop=0.8 clamp_on=1
bclamp vclamp_source 0 v = {clamp_on}*(v(vhold) - {clamp_drop})
rclamp vclamp_source vclamp 100
