* kiecol_ctrl in d_cosim with its pin bridges, for the benches that run the logic
Vlo lo 0 0
Vhi hi 0 {vddd}
* in_low = in_high: a pin between two thresholds reads X, and X on CLK is a second edge
.model pin_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* kiecol_ctrl; cg leaves done and valid unread
Actrl [clk rstn test si7 si6 si5 si4 si3 si2 si1 si0 ri7 ri6 ri5 ri4 ri3 ri2 ri1 ri0 shri shsi]
+ [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2
+ d_rst1 d_rst0 d_shr d_shs d_tstep d_bhold d_done d_valid] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kiecol_ctrl.vvp"] delay=0.3n
* d_cosim drives its outputs low until its first evaluation, so at the operating point every CTIA
* input would float: a power-on reset holds RST high for the first 1 us, OR-ed with the logic's.
Arst [d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0] [rstd7 rstd6 rstd5 rstd4 rstd3 rstd2 rstd1 rstd0] pin_out
Vpor por 0 PWL(0 {vddd} 1u {vddd} 1.002u 0)
Brst0 rst0 0 V = max(v(rstd0), v(por))
Brst1 rst1 0 V = max(v(rstd1), v(por))
Brst2 rst2 0 V = max(v(rstd2), v(por))
Brst3 rst3 0 V = max(v(rstd3), v(por))
Brst4 rst4 0 V = max(v(rstd4), v(por))
Brst5 rst5 0 V = max(v(rstd5), v(por))
Brst6 rst6 0 V = max(v(rstd6), v(por))
Brst7 rst7 0 V = max(v(rstd7), v(por))
Aout [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_shr d_shs d_tstep d_bhold d_done d_valid]
+ [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 shr shs tstep bhold done valid] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=2n t_fall=2n
