pritone calibration of integ2 with its bias, clocks and logic from the supply ramp, ota2's offset at its inputs
.param plant=5m ramp=2u vdd_after={vdd} override_cycles=4 read_cycles=4
.csparam tstop={ramp+40u}
.csparam logic_high={0.75*dvdd}
.csparam plant={plant}
.include $ROOT/benches/options.inc
.include $ROOT/cells/bias.spice
.include $ROOT/cells/nocgen.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/override.inc

* supplies ramp from zero with en through their source resistance; avdd may move to vdd_after a cycle after done
vvss vss 0 0
vavdd avdd_r 0 pwl(0 0 {ramp} {vdd})
bavdd avdd_s avdd_r v=({vdd_after} - {vdd})*v(cal_move_level)/{dvdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 {ramp} {dvdd})
rdvdd dvdd_s dvdd 1
ven en_s 0 pwl(0 0 {ramp} {dvdd})
ren en_s en 1k
acal_move cal_done_d cal_move_d cal_move_delay
acal_move_level [cal_move_d] [cal_move_level] cal_move_ramp
.model cal_move_delay d_buffer rise_delay=976.5625n fall_delay=1n
.model cal_move_ramp dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=0.5u t_fall=0.5u

* clock through a kit buffer on dvdd
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n 487.28125n 976.5625n)
rclk clk_s clk_a 50
xclkbuf clk clk_a dvdd vss sg13g2_buf_1

* bias and clocks as in the filter; integ1 is held in reset through the search, so v1 sits at vcmo
xbias avdd vss vcm vcmi ib1 ib2 ib3 pbias ready bias
xclock clk cmpen phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cmpclk avdd vss nocgen
bv1p v1p_s 0 v=v(vcm)
bv1n v1n_s 0 v=v(vcm)
rv1p v1p_s v1p 200
rv1n v1n_s v1n 200

xint2 v1p v1n v2p v2n vcm vcmi ib2 ib3 pbias rst clr trim0 trim1 trim2 trim3 trim4 trim5 half cmpclk cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss integ2

* integ1's share of the loads: ota1's bias diode, its outputs and c3's open switches, the phase lines
xota1bias ib1 ib1 avdd avdd sg13_lv_pmos w=20u l=2u ng=4
cloadp v1p vss 1.07p
cloadn v1n vss 1.07p
cv2p v2p vss 50f
cv2n v2n vss 50f
cloadv vcm vss 10p
cwp1 phi1 vss 150f
cwp1b phi1b vss 150f
cwp1e phi1e vss 150f
cwp2 phi2 vss 150f
cwp2b phi2b vss 150f
cwp2e phi2e vss 150f

.save v(xint2.wgp) v(xint2.wgn) v(clk) v(done) v(cal_untrim_level) v(cal_finish_level)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(v2p) v(v2n)
.control
* a known threshold shift on top of the seed's own mismatch, so that every run has an offset to trim
let planted = @n.xint2.xota.xpairp.nsg13_lv_pmos[delvto] + plant
alter @n.xint2.xota.xpairp.nsg13_lv_pmos[delvto] = $&planted

* the record ends once the measure has its cycles
stop when v(cal_finish_level) > $&logic_high
tran 50n $&tstop
rusage all
wrdata trim.txt v(xint2.wgp)-v(xint2.wgn) v(clk) v(done) v(cal_untrim_level)
* for the datasheet's plot of the search
wrdata trim_search.txt v(v2p)-v(v2n) v(clk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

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
