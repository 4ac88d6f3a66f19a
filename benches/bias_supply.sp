bias core current over the supply range, read from fixed-drain copies
.options num_threads=1

vsupply avdd 0 {vdd}
xbias avdd 0 vcmo vcmi ib1 ib2 ib3 pbias ready bias

* ib1 into a fixed 0.6 V drain, so only the core moves it
vnsink ib1 0 0.6
xload2 ib2 ib2 avdd avdd sg13_lv_pmos w=8u l=1u ng=2
xload3 ib3 ib3 avdd avdd sg13_lv_pmos w=8u l=1u ng=2

* pbias copy sized as the trim dac's step source, its drain held 0.6 V below avdd
xpcopy pdrain pbias avdd avdd sg13_lv_pmos w=8u l=4u ng=1
vpsink pdrain pheld 0
bpheld pheld 0 v = v(avdd) - 0.6

.control
* supply range of the specification, swept upward from the operating point at 1.08 V
dc vsupply 1.08 1.32 0.01
let ibcopy = -i(vnsink)
let pbiascopy = i(vpsink)
meas dc ib_low find ibcopy at=1.08
meas dc ib_high find ibcopy at=1.32
meas dc ib_max max ibcopy
meas dc ib_min min ibcopy
meas dc pbias_low find pbiascopy at=1.08
meas dc pbias_high find pbiascopy at=1.32
meas dc pbias_max max pbiascopy
meas dc pbias_min min pbiascopy
meas dc vcmo_low find v(vcmo) at=1.08
meas dc vcmi_low find v(vcmi) at=1.08
meas dc vcmo_high find v(vcmo) at=1.32
meas dc vcmi_high find v(vcmi) at=1.32
let ib_low_ua = ib_low*1e6
let ib_high_ua = ib_high*1e6
let core_change_pct = (ib_high/ib_low - 1)*100
let core_spread_pct = (ib_max - ib_min)/ib_min*100
let pbias_change_pct = (pbias_high/pbias_low - 1)*100
let pbias_spread_pct = (pbias_max - pbias_min)/pbias_min*100
print ib_low_ua ib_high_ua core_change_pct core_spread_pct pbias_change_pct pbias_spread_pct
print vcmo_low vcmi_low vcmo_high vcmi_high
.endc
.end
