* TRIM LOAD FROM POWER-UP
* The bench sets .param code (0 to 63). Its first read's PHI1X falls at t_trim_read, the datasheet's trim
* load wait after the sixth rising clk edge.
.include power_ramp.spice
.param t_trim_assert=1.1u t_trim_release=1.2u t_trim_shift=1.3u
.param t_trim_clock=100n t_trim_edge=2n t_trim_wait=7u t_trim_first_edge={t_trim_shift + 0.5*t_trim_clock}
.param t_loaded={t_trim_shift + 7*t_trim_clock} t_trim_read={t_trim_first_edge + 5*t_trim_clock + t_trim_wait}

* CODE BITS
.param trim_bit5={floor(code/32) - 2*floor(code/64)}
.param trim_bit4={floor(code/16) - 2*floor(code/32)}
.param trim_bit3={floor(code/8) - 2*floor(code/16)}
.param trim_bit2={floor(code/4) - 2*floor(code/8)}
.param trim_bit1={floor(code/2) - 2*floor(code/4)}
.param trim_bit0={code - 2*floor(code/2)}

* RESET
* Icarus starts rst_n at 0 without an edge, so a reset held from time 0 would leave the register unknown.
* rst_n therefore rises with the supply and is asserted once the supply is up.
vrst_n rst_n_src 0 pwl(0 0 {t_power} {vdd} {t_trim_assert} {vdd} {t_trim_assert + t_trim_edge} 0
+ {t_trim_release} 0 {t_trim_release + t_trim_edge} {vdd})

* SHIFT ENABLE AND SIX CLOCKS
* Each rising edge falls in the middle of its bit, so shift_in is stable for half a period either side.
vshift_en shift_en_src 0 pwl(0 0 {t_trim_shift} 0 {t_trim_shift + t_trim_edge} {vdd}
+ {t_trim_shift + 6.25*t_trim_clock} {vdd} {t_trim_shift + 6.25*t_trim_clock + t_trim_edge} 0)
vclk clk_src 0 pulse(0 {vdd} {t_trim_first_edge} {t_trim_edge} {t_trim_edge}
+ {0.5*t_trim_clock - t_trim_edge} {t_trim_clock} 6)

* SERIAL DATA, MSB FIRST
vshift_in shift_in_src 0 pwl(0 0 {t_trim_shift} 0
+ {t_trim_shift + t_trim_edge} {trim_bit5*vdd} {t_trim_shift + t_trim_clock} {trim_bit5*vdd}
+ {t_trim_shift + t_trim_clock + t_trim_edge} {trim_bit4*vdd} {t_trim_shift + 2*t_trim_clock} {trim_bit4*vdd}
+ {t_trim_shift + 2*t_trim_clock + t_trim_edge} {trim_bit3*vdd} {t_trim_shift + 3*t_trim_clock} {trim_bit3*vdd}
+ {t_trim_shift + 3*t_trim_clock + t_trim_edge} {trim_bit2*vdd} {t_trim_shift + 4*t_trim_clock} {trim_bit2*vdd}
+ {t_trim_shift + 4*t_trim_clock + t_trim_edge} {trim_bit1*vdd} {t_trim_shift + 5*t_trim_clock} {trim_bit1*vdd}
+ {t_trim_shift + 5*t_trim_clock + t_trim_edge} {trim_bit0*vdd} {t_trim_shift + 6*t_trim_clock} {trim_bit0*vdd}
+ {t_trim_shift + 6*t_trim_clock + t_trim_edge} 0)

* SOURCE IMPEDANCE
rrst_n rst_n_src rst_n 1k
rshift_en shift_en_src shift_en 1k
rclk clk_src clk 1k
rshift_in shift_in_src shift_in 1k
