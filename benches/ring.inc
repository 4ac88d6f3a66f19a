.param ramp=2u move=1 vdd_after={vdd}
.include $ROOT/benches/filter.inc
.include $ROOT/benches/cal_logic.inc
* no code override
acal_untrim [vss] [cal_untrim_d] cal_adc

* 50 mv differential step during calibration, so the ring after release starts from rest
binp inp_s 0 v=v(avdd)/2 + 0.025*min(max((time-5u)/5n,0),1)
binn inn_s 0 v=v(avdd)/2 - 0.025*min(max((time-5u)/5n,0),1)

.save v(outp) v(outn) v(clk) v(done)
