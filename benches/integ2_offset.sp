integ2 alone at code 32: offset referred to v1 and to ota2's input, and ota2's output common mode, with the clocks running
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
vb5 b5 0 {dvdd}
vhalf bhalf 0 0
xbuf0 trim0 b0 dvdd vss sg13g2_buf_1
xbuf1 trim1 b1 dvdd vss sg13g2_buf_1
xbuf2 trim2 b2 dvdd vss sg13g2_buf_1
xbuf3 trim3 b3 dvdd vss sg13g2_buf_1
xbuf4 trim4 b4 dvdd vss sg13g2_buf_1
xbuf5 trim5 b5 dvdd vss sg13g2_buf_1
xbufhalf half bhalf dvdd vss sg13g2_buf_1

* v1 from integ1's output, held at vcmo
bv1p v1p_s 0 v = v(vcmo) + 0.5*v(v1step)
bv1n v1n_s 0 v = v(vcmo) - 0.5*v(v1step)
vv1step v1step 0 0
rv1p v1p_s v1p 200
rv1n v1n_s v1n 200

* integ2's own supply current through vsupply
vsupply avdd avdd_dut 0
xdut v1p v1n v2p v2n vcmo vcmi ib2 ib3 pbias rst clr trim0 trim1 trim2 trim3 trim4 trim5 half cmpclk cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd_dut vss integ2

* loads: integ1's c3 on v2, a kit buffer on cmp
cloadp v2p vss 2.25p
cloadn v2n vss 2.25p
xcmpbuf cmpbuffered cmp avdd vss sg13g2_buf_1

.save v(v2p) v(v2n) v(vcmo) i(vsupply)
.control
* as drawn, then with 2 mv on v1, then with 10 mv of threshold shift on ota2's pair
let rates = vector(3)
let levels = vector(2)
let index = 0
while index < 3
  if index eq 1
    alter vv1step dc = 2m
  end
  if index eq 2
    alter vv1step dc = 0
    let planted = @n.xdut.xota.xpairp.nsg13_lv_pmos[delvto] + 10m
    alter @n.xdut.xota.xpairp.nsg13_lv_pmos[delvto] = $&planted
  end
  tran 50n 17.2u
  * v2 20 ns before the clock falls, from the third cycle after release over eight cycles
  let v2 = v(v2p) - v(v2n)
  meas tran first find v2 at=9.2574u
  meas tran last find v2 at=17.0699u
  let rates[index] = (last - first)/8
  if index eq 0
    let common = (v(v2p) + v(v2n))/2 - v(vcmo)
    meas tran common_first find common at=9.2574u
    meas tran common_last find common at=17.0699u
    meas tran supply avg i(vsupply) from=9.2574u to=17.0699u
    let levels[0] = 1e3*(common_first + common_last)/2
    let levels[1] = 1e6*supply
  end
  destroy all
  let index = index + 1
end
let offset_v1_mv = 2*rates[0]/(rates[1] - rates[0])
let offset_ota2_mv = 10*rates[0]/(rates[2] - rates[0])
let common_mode_mv = levels[0]
let supply_ua = levels[1]
print offset_v1_mv offset_ota2_mv common_mode_mv supply_ua
rusage all
.endc
.end
