integ2 alone: trim span referred to ota2's input, from the integration rate of v2 with the clocks running
.include $ROOT/benches/options.inc
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tgate.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/capa2.spice
.include $ROOT/cells/nocgen.spice
.csparam bitlevel={dvdd}

* supplies ramp from zero, so the bias core starts through its start-up as in the filter
vvss vss 0 0
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})

* bias block, its spare output on a diode as ota1 would load it
xbias avdd vss vcmo vcmi ib1 ib2 ib3 pbias ready bias
xspare ib1 ib1 avdd avdd sg13_lv_pmos w=20u l=2u ng=4

* clock through a kit buffer on dvdd; the comparator clock stays off
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n 487.28125n 976.5625n)
rclk clk_s clk_a 50
xclkbuf clk clk_a dvdd vss sg13g2_buf_1
xcmpenbuf cmpen vss dvdd vss sg13g2_buf_1
xclock clk cmpen phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cmpclk avdd vss nocgen

* rst and clr fall together just after the seventh clock rise, once the bias has settled
vrelease release_s 0 pwl(0 0 2u {dvdd} 5.8644u {dvdd} 5.8654u 0)
xrstbuf rst release_s dvdd vss sg13g2_buf_1
xclrbuf clr release_s dvdd vss sg13g2_buf_1

* code and half, set by alter between runs
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vhalf bhalf 0 0
xbuf0 trim0 b0 dvdd vss sg13g2_buf_1
xbuf1 trim1 b1 dvdd vss sg13g2_buf_1
xbuf2 trim2 b2 dvdd vss sg13g2_buf_1
xbuf3 trim3 b3 dvdd vss sg13g2_buf_1
xbuf4 trim4 b4 dvdd vss sg13g2_buf_1
xbuf5 trim5 b5 dvdd vss sg13g2_buf_1
xbufhalf half bhalf dvdd vss sg13g2_buf_1

* v1 from integ1's output, held at vcmo
bv1p v1p_s 0 v = v(vcmo)
bv1n v1n_s 0 v = v(vcmo)
rv1p v1p_s v1p 200
rv1n v1n_s v1n 200

xdut v1p v1n v2p v2n vcmo vcmi ib2 ib3 pbias rst clr trim0 trim1 trim2 trim3 trim4 trim5 half cmpclk cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss integ2

* loads: integ1's c3 on v2, a kit buffer on cmp
cloadp v2p vss 2.25p
cloadn v2n vss 2.25p
xcmpbuf cmpbuffered cmp avdd vss sg13g2_buf_1

.save v(v2p) v(v2n) v(clk)
.control
* code 0, 32, 63, then 32 with 10 mv of threshold shift on ota2's pair, so the span is referred to ota2's input
let codes = vector(4)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let codes[3] = 32
let shift = 10m
let rates = vector(4)
let index = 0
while index < 4
  let code = codes[index]
  let weight = 1
  foreach source vb0 vb1 vb2 vb3 vb4 vb5
    let level = bitlevel*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter $source dc = $&level
    let weight = weight*2
  end
  if index eq 3
    let planted = @n.xdut.xota.xpairp.nsg13_lv_pmos[delvto] + shift
    alter @n.xdut.xota.xpairp.nsg13_lv_pmos[delvto] = $&planted
  end
  tran 50n 17.2u
  * v2 20 ns before the clock falls, from the third cycle after release over eight cycles
  let v2 = v(v2p) - v(v2n)
  meas tran first find v2 at=9.2574u
  meas tran last find v2 at=17.0699u
  let rates[index] = (last - first)/8
  destroy all
  let index = index + 1
end
let per_volt = (rates[3] - rates[1])/shift
let span_low_mv = abs((rates[0] - rates[1])/per_volt)*1e3
let span_high_mv = abs((rates[2] - rates[1])/per_volt)*1e3
let span_mv = min(span_low_mv, span_high_mv)
let gain_per_cycle = per_volt
print span_low_mv span_high_mv span_mv gain_per_cycle
rusage all
.endc
.end
