Rowmend two rows: a dark, unselected pixel on the column while another row is read dark and over-exposed
.include rig/supply.spice
.include rig/trim_static.spice
.include rig/two_rows.spice
.param code=0
.csparam stop_time={t_end}

.control
set num_threads=1
save out vrefout col phi1x hold read i(vlight) sel1 sel2 pd2

* ROW 1 READ
tran 1n $&stop_time
wrdata rows.txt v(out) v(vrefout) v(col) v(phi1x) v(hold) v(read) i(vlight) v(sel1) v(sel2) v(pd2)

* ROW 1 IDLE
alterparam row1_read = 0
reset
tran 1n $&stop_time
wrdata idle.txt v(pd2) v(sel1)
.endc
.end
