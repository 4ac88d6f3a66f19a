pritone calibration from the supply ramp, then the trimmed and the untrimmed output offset
* a known offset planted as a current at ota2's first-stage outputs, so that it reaches the extracted integ2 too
.param ramp=2u move=1 vdd_after={vdd} plant=0.3u
.param untrim={ramp+20u}
.csparam tstop={untrim+5.5u}
.csparam untrimtime={untrim}
.include $ROOT/benches/filter.inc
.include $ROOT/benches/cal_logic.inc

* inputs idle at the front end's common mode
binp inp_s 0 v=v(avdd)/2
binn inn_s 0 v=v(avdd)/2

iplantp xdut.xint2.o1p 0 {plant}
iplantn 0 xdut.xint2.o1n {plant}

.save v(outp) v(outn) v(clk) v(done) v(cal_untrim_level) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.control
tran 50n $&tstop
rusage all
wrdata trim.txt v(outp)-v(outn) v(clk) v(done) v(cal_untrim_level)
let found = untrimtime - 1u
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($bit) at=$&found
  let code = code + weight*(level gt 0.6)
  let weight = 2*weight
end
echo "trim_code = $&code"
.endc
.end
