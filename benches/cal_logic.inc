* level crossing from avdd
xcal_ready_buffer cal_ready_level ready dvdd vss sg13g2_buf_1
xcal_cmp_buffer cal_cmp_level cmp dvdd vss sg13g2_buf_1

acal_inputs [clk en cal_ready_level cal_cmp_level] [cal_clk_d cal_en_d cal_ready_d cal_cmp_d] cal_adc
acal_logic [cal_clk_d cal_en_d cal_ready_d cal_cmp_d]
+ [cal_rst_d cal_clr_d cal_cmpen_d cal_half_d cal_done_d
+ cal_trim5_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d] cal_logic
* code override: while cal_untrim_d is high the dac holds code 32 with half low, its first trial.
* the trim benches raise it from done (override.inc), every other bench holds it low
acal_keep cal_untrim_d cal_keep_d cal_gate_inverter
acal_half_gate [cal_half_d cal_keep_d] cal_half_q cal_gate_and
acal_trim5_gate [cal_trim5_d cal_untrim_d] cal_trim5_q cal_gate_or
acal_trim4_gate [cal_trim4_d cal_keep_d] cal_trim4_q cal_gate_and
acal_trim3_gate [cal_trim3_d cal_keep_d] cal_trim3_q cal_gate_and
acal_trim2_gate [cal_trim2_d cal_keep_d] cal_trim2_q cal_gate_and
acal_trim1_gate [cal_trim1_d cal_keep_d] cal_trim1_q cal_gate_and
acal_trim0_gate [cal_trim0_d cal_keep_d] cal_trim0_q cal_gate_and
.model cal_gate_inverter d_inverter rise_delay=10p fall_delay=10p
.model cal_gate_and d_and rise_delay=10p fall_delay=10p
.model cal_gate_or d_or rise_delay=10p fall_delay=10p

acal_outputs [cal_rst_d cal_clr_d cal_cmpen_d cal_half_q cal_done_d
+ cal_trim5_q cal_trim4_q cal_trim3_q cal_trim2_q cal_trim1_q cal_trim0_q]
+ [cal_rst_a cal_clr_a cal_cmpen_a cal_half_a cal_done_a
+ cal_trim5_a cal_trim4_a cal_trim3_a cal_trim2_a cal_trim1_a cal_trim0_a] cal_dac

* one threshold, so that no edge passes through an unknown state and clocks the rtl twice
.model cal_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
* the delay stands in for the clock-to-output time of the flops
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal.vvp"] delay=200p
.model cal_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p

* output drivers: the bridge level times dvdd, through the output resistance of a buf_1
* kit buffers here took a tenth of the whole filter's device evaluations
bcal_rst_driver cal_rst_out 0 v=v(dvdd)*v(cal_rst_a)/{dvdd}
rcal_rst_driver cal_rst_out rst 4k
bcal_clr_driver cal_clr_out 0 v=v(dvdd)*v(cal_clr_a)/{dvdd}
rcal_clr_driver cal_clr_out clr 4k
bcal_cmpen_driver cal_cmpen_out 0 v=v(dvdd)*v(cal_cmpen_a)/{dvdd}
rcal_cmpen_driver cal_cmpen_out cmpen 4k
bcal_half_driver cal_half_out 0 v=v(dvdd)*v(cal_half_a)/{dvdd}
rcal_half_driver cal_half_out half 4k
bcal_done_driver cal_done_out 0 v=v(dvdd)*v(cal_done_a)/{dvdd}
rcal_done_driver cal_done_out done 4k
bcal_trim5_driver cal_trim5_out 0 v=v(dvdd)*v(cal_trim5_a)/{dvdd}
rcal_trim5_driver cal_trim5_out trim5 4k
bcal_trim4_driver cal_trim4_out 0 v=v(dvdd)*v(cal_trim4_a)/{dvdd}
rcal_trim4_driver cal_trim4_out trim4 4k
bcal_trim3_driver cal_trim3_out 0 v=v(dvdd)*v(cal_trim3_a)/{dvdd}
rcal_trim3_driver cal_trim3_out trim3 4k
bcal_trim2_driver cal_trim2_out 0 v=v(dvdd)*v(cal_trim2_a)/{dvdd}
rcal_trim2_driver cal_trim2_out trim2 4k
bcal_trim1_driver cal_trim1_out 0 v=v(dvdd)*v(cal_trim1_a)/{dvdd}
rcal_trim1_driver cal_trim1_out trim1 4k
bcal_trim0_driver cal_trim0_out 0 v=v(dvdd)*v(cal_trim0_a)/{dvdd}
rcal_trim0_driver cal_trim0_out trim0 4k

* wire
ccal_rst_wire rst vss 10f
ccal_clr_wire clr vss 10f
ccal_cmpen_wire cmpen vss 10f
ccal_half_wire half vss 10f
ccal_done_wire done vss 10f
ccal_trim5_wire trim5 vss 10f
ccal_trim4_wire trim4 vss 10f
ccal_trim3_wire trim3 vss 10f
ccal_trim2_wire trim2 vss 10f
ccal_trim1_wire trim1 vss 10f
ccal_trim0_wire trim0 vss 10f
