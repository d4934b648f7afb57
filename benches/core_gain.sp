core open-loop gain and input capacitance at both ends of the swing, from the terminals alone
.include rig/core_open_loop.spice

.control
set num_threads=1
save v(out) v(vdd) i(vprobe_inn)

foreach side top bottom
  let target = out_$side
  alter vtarget dc = $&target
  op
  let v_out = v(out)
  echo "v_out_{$side} = $&v_out"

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
.endc
.end
