Rowmend offset: dark readout at code 0, COL held at the dark level
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/dark_test.spice
.include rig/dark_measure.spice
.param code=0
.end
