.include $ROOT/benches/options.inc
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/pritone.spice

* supplies ramp from zero with en, through their source resistance; avdd may move to vdd_after later
vvss vss 0 0
vavdd avdd_s 0 pwl(0 0 {ramp} {vdd} {move} {vdd} {move+0.5u} {vdd_after})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 {ramp} {dvdd})
rdvdd dvdd_s dvdd 1
ven en_s 0 pwl(0 0 {ramp} {dvdd})
ren en_s en 1k

* clock through a kit buffer on dvdd
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n 487.28125n 976.5625n)
rclk clk_s clk_a 50
xclkbuf clk clk_a dvdd vss sg13g2_buf_1

* inputs through the front end's source resistance
rinp inp_s inp 200
rinn inn_s inn 200

xdut inp inn outp outn vcm clk rst clr cmpen half trim0 trim1 trim2 trim3 trim4 trim5 cmp ready avdd vss pritone

* loads: 1 pf on each output, 10 pf on vcm
cloadp outp vss 1p
cloadn outn vss 1p
cloadv vcm vss 10p
