core operating point, open-loop gain, input capacitance and trim transfer
.include rig/core_open_loop.spice

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) v(xcore.tail) v(diode) i(vdd_core) i(vprobe_inn)
save @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcore.xm1d.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xm3a.msky130_fd_pr__pfet_01v8[id] @m.xcore.xm3a.msky130_fd_pr__pfet_01v8[gm] @m.xcore.xm3b.msky130_fd_pr__pfet_01v8[id] @m.xcore.xm3b.msky130_fd_pr__pfet_01v8[gm]
save @m.xcore.xm4a.msky130_fd_pr__pfet_01v8[id] @m.xcore.xm4b.msky130_fd_pr__pfet_01v8[id] @m.xcore.xtail0.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail1.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xtail2.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail3.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail4.msky130_fd_pr__nfet_01v8[id] @m.xcore.xtail5.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xsink0_0.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xtail0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xm4a.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* BOTH ENDS OF THE SWING
* Margins are drain-source voltage less the model's saturation voltage, and a negative one means triode.
* M4 and the tail are tightest at the top, M2 at the bottom.
foreach side top bottom
  let target = out_$side
  alter vtarget dc = $&target
  op
  let i_tail = @m.xcore.xtail0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail3.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail4.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail5.msky130_fd_pr__nfet_01v8[id]
  let i_m1 = @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm1d.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_m2 = @m.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_m3 = -(@m.xcore.xm3a.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm3b.msky130_fd_pr__pfet_01v8[id])
  let i_m4 = -(@m.xcore.xm4a.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xm4b.msky130_fd_pr__pfet_01v8[id])
  let gm1 = @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcore.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm3 = @m.xcore.xm3a.msky130_fd_pr__pfet_01v8[gm] + @m.xcore.xm3b.msky130_fd_pr__pfet_01v8[gm]
  let i_tail_ua = i_tail*1e6
  let i_m1_ua = i_m1*1e6
  let i_m2_ua = i_m2*1e6
  let i_m3_ua = i_m3*1e6
  let i_m4_ua = i_m4*1e6
  let gm1_us = gm1*1e6
  let gm_id_pair = gm1/i_m1
  let gm_id_mirror = gm3/i_m3
  let gm3_gm1 = gm3/gm1
  let vgs1 = v(inp) - v(xcore.tail)
  let v_tail = v(xcore.tail)
  let v_diode = v(diode)
  let v_out = v(out)
  let vsd4 = v(vdd) - v(out)
  let vds2 = v(out) - v(xcore.tail)
  let margin_m4 = vsd4 - abs(@m.xcore.xm4a.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_tail = v(xcore.tail) - @m.xcore.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m2 = vds2 - @m.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let idd_core_ua = -i(vdd_core)*1e6
  foreach figure i_tail_ua i_m1_ua i_m2_ua i_m3_ua i_m4_ua gm1_us gm_id_pair gm_id_mirror gm3_gm1 vgs1 v_tail v_diode v_out vsd4 vds2 margin_m4 margin_tail margin_m2 idd_core_ua
    let value = $figure
    echo "{$figure}_{$side} = $&value"
  end

  * OPEN-LOOP GAIN
  alter @vgain[acmag] = 1
  ac lin 1 1 1
  let gain_db = vdb(out)
  echo "gain_{$side}_db = $&gain_db"
  alter @vgain[acmag] = 0

  * CGD2 WITH INN HELD, THEN CP WITH INN AND OUT MOVING TOGETHER
  alter @vprobe_out[acmag] = 1
  ac lin 1 100k 100k
  let cgd2_ff = abs(imag(i(vprobe_inn)))/(2*pi*1e5)*1e15
  echo "cgd2_{$side}_ff = $&cgd2_ff"
  alter @vprobe_inn[acmag] = 1
  ac lin 1 100k 100k
  let cp_ff = abs(imag(i(vprobe_inn)))/(2*pi*1e5)*1e15
  echo "cp_{$side}_ff = $&cp_ff"
  alter @vprobe_out[acmag] = 0
  alter @vprobe_inn[acmag] = 0
end

* TRIM TRANSFER AT THE DARK LEVEL
alter vtarget dc = $&out_dark
dc vcode -31 31 1
let vos_mv = (v(inn) - v(inp))*1e3
let shift_mv = vos_mv - vos_mv[31]
let lsb_na = @m.xcore.xsink0_0.msky130_fd_pr__nfet_01v8[id][62]*1e9
let shift_p1_mv = shift_mv[32]
let shift_m1_mv = shift_mv[30]
let shift_p31_mv = shift_mv[62]
let shift_m31_mv = shift_mv[0]
let steps_mv = abs(vos_mv[1,62] - vos_mv[0,61])
let step_max_mv = vecmax(steps_mv)
let step_min_mv = vecmin(steps_mv)
echo "lsb_na = $&lsb_na"
echo "trim_shift_p1_mv = $&shift_p1_mv"
echo "trim_shift_m1_mv = $&shift_m1_mv"
echo "trim_shift_p31_mv = $&shift_p31_mv"
echo "trim_shift_m31_mv = $&shift_m31_mv"
echo "trim_step_max_mv = $&step_max_mv"
echo "trim_step_min_mv = $&step_min_mv"
.endc
.end
