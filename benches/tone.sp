pritone whole filter with a tone at the centre frequency
.param ramp=2u move=1 vdd_after={vdd}
.include $ROOT/benches/filter.inc
.include $ROOT/benches/cal_logic.inc
* no code override
acal_untrim [vss] [cal_untrim_d] cal_adc

* tone for 0.6 vpp differential out; common mode follows avdd/2 as the front end's does
binp inp_s 0 v=v(avdd)/2 + 0.0375*sin(6.283185307*32000*time)
binn inn_s 0 v=v(avdd)/2 - 0.0375*sin(6.283185307*32000*time)

.save v(outp) v(outn) v(inp) v(inn) v(clk) v(done) i(vavdd) i(vdvdd)
.control
* the measure fits the filter's own ring out, so the record ends four tone periods after 35 us
tran 50n 160u
rusage all
meas tran iavdd avg i(vavdd) from=97.5u to=160u
meas tran idvdd avg i(vdvdd) from=97.5u to=160u
let idd = -1e6*(iavdd + idvdd)
echo "idd_ua = $&idd"
wrdata tone.txt v(outp)-v(outn) v(inp)-v(inn) v(clk) v(done)
.endc
.end
