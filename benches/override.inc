* code override, override_cycles clock periods after done and a quarter period into phase 1
acal_override cal_done_d cal_untrim_d cal_override_delay
acal_override_level [cal_untrim_d] [cal_untrim_level] cal_dac
.model cal_override_delay d_buffer rise_delay={(override_cycles + 0.25)*976.5625n} fall_delay=1n

* end of the record, read_cycles after the override
acal_finish cal_untrim_d cal_finish_d cal_finish_delay
acal_finish_level [cal_finish_d] [cal_finish_level] cal_dac
.model cal_finish_delay d_buffer rise_delay={read_cycles*976.5625n} fall_delay=1n
