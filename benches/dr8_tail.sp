pritone ota2 tail current and input common mode over the cycles after done
.param ramp=2u move=1 vdd_after={vdd}
.csparam tstop=42u
.csparam period=976.5625n
.include $ROOT/benches/filter.inc
.include $ROOT/benches/cal_logic.inc
* no code override
acal_untrim [vss] [cal_untrim_d] cal_adc

* inputs idle at the front end's common mode
binp inp_s 0 v=v(avdd)/2
binn inn_s 0 v=v(avdd)/2

.save v(done) v(dvdd) v(xdut.xint2.wgp) v(xdut.xint2.wgn)
.save @n.xdut.xint2.xota.xtailfixed.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xtailcm.nsg13_lv_pmos[ids]
.control
* 5 mv on ota2's pair, as the trim benches plant it
let planted = @n.xdut.xint2.xota.xpairp.nsg13_lv_pmos[delvto] + 5m
alter @n.xdut.xint2.xota.xpairp.nsg13_lv_pmos[delvto] = $&planted
tran 50n $&tstop
rusage all
let tail = abs(@n.xdut.xint2.xota.xtailfixed.nsg13_lv_pmos[ids] + @n.xdut.xint2.xota.xtailcm.nsg13_lv_pmos[ids])
let common = (v(xdut.xint2.wgp) + v(xdut.xint2.wgn))/2
let mid = 0.5*v(dvdd)

* the last cycle before done, and the 20 after it
meas tran done_rise when v(done)=mid rise=1
let before = done_rise - period
let after = done_rise + 20*period
meas tran tail_before avg tail from=$&before to=$&done_rise
meas tran tail_min min tail from=$&done_rise to=$&after
meas tran tail_mean avg tail from=$&done_rise to=$&after
meas tran common_min min common from=$&done_rise to=$&after
meas tran common_max max common from=$&done_rise to=$&after
meas tran common_before avg common from=$&before to=$&done_rise

let done_us = done_rise*1e6
let tail_before_ua = tail_before*1e6
let tail_min_ratio = tail_min/tail_before
let tail_mean_ratio = tail_mean/tail_before
let common_before_v = common_before
let common_min_v = common_min
let common_max_v = common_max
print done_us tail_before_ua tail_min_ratio tail_mean_ratio common_before_v common_min_v common_max_v
.endc
.end
