* TRIM REGISTER IN ICARUS
* Build it with make rtl. Run by hand, the path must be in lower case, because ngspice lowers sim_args.
.model trim_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
atrim_register [trim_clk_d trim_rst_n_d trim_shift_en_d trim_shift_in_d]
+ [trim_shift_out_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_register

* INPUT BRIDGES
* One threshold and no unknown band, because Icarus counts 0 to x and x to 1 as two rising edges.
.model trim_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
atrim_sense [clk rst_n shift_en shift_in] [trim_clk_d trim_rst_n_d trim_shift_en_d trim_shift_in_d] trim_sense

* OUTPUT BRIDGES
.model trim_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
atrim_drive [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [trim5_src trim4_src trim3_src trim2_src trim1_src trim0_src] trim_drive

* SOURCE IMPEDANCE
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
