pritone whole filter calibrated from the supply ramp, ota2's offset at its inputs and the output offset
.param plant=5m ramp=2u move=1 vdd_after={vdd} override_cycles=4 read_cycles=4
.csparam tstop={ramp+40u}
.csparam logic_high={0.75*dvdd}
.csparam plant={plant}
.include $ROOT/benches/filter.inc
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/override.inc

* inputs idle at the front end's common mode
binp inp_s 0 v=v(avdd)/2
binn inn_s 0 v=v(avdd)/2

.save v(outp) v(outn) v(xdut.xint2.wgp) v(xdut.xint2.wgn) v(clk) v(done) v(cal_untrim_level) v(cal_finish_level)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.control
* a known threshold shift on top of the seed's own mismatch, so that every run has an offset to trim
let planted = @n.xdut.xint2.xota.xpairp.nsg13_lv_pmos[delvto] + plant
alter @n.xdut.xint2.xota.xpairp.nsg13_lv_pmos[delvto] = $&planted

* the record ends once the measure has its cycles
stop when v(cal_finish_level) > $&logic_high
tran 50n $&tstop
rusage all
wrdata trim_filter.txt v(xdut.xint2.wgp)-v(xdut.xint2.wgn) v(clk) v(done) v(cal_untrim_level) v(outp)-v(outn)

meas tran override when v(cal_untrim_level)=$&logic_high rise=1
let found = override - 100n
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
