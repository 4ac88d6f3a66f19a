bias start-up on fast and slow supply ramps
.options num_threads=1
.options method=gear reltol=1e-4

* supply: fast ramp, power-down, slow ramp up and down
vsupply supply 0 pwl(0 0 2u {vdd} 20u {vdd} 21u 0 40u 0 240u {vdd} 250u {vdd} 450u 0)
rsupply supply avdd 2
vss vss 0 0

* bias under test, own supply current sensed
vsense avdd avddbias 0
xbias avddbias vss vcmo vcmi ib1 ib2 ib3 pbias ready bias

* consumers: ota1, ota2 and trim dac diodes
vload1 avdd load1 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=8u l=1u ng=2
xload2 ib2 ib2 avdd avdd sg13_lv_pmos w=8u l=1u ng=2
xload3 ib3 ib3 avdd avdd sg13_lv_pmos w=8u l=1u ng=2

* front end on vcmo
cfront vcmo vss 10p

.control
tran 20n 450u 0 20n

* fast ramp
let half = v(avdd)/2
meas tran ib_final avg i(vload1) from=19u to=20u
let error = abs(i(vload1)/ib_final - 1)
meas tran settle when error=0.02 fall=last from=0 to=20u
meas tran ready_rise when v(ready)=half rise=last from=0 to=20u
meas tran idd_bias avg i(vsense) from=19u to=20u
meas tran idd_all avg i(vsupply) from=19u to=20u
let settle_us = settle*1e6
let ready_us = ready_rise*1e6
let idd_bias_ua = idd_bias*1e6
let idd_total_ua = -idd_all*1e6
let ib_ua = ib_final*1e6
print settle_us ready_us idd_bias_ua idd_total_ua ib_ua

* slow ramp
meas tran ready_up when v(ready)=half rise=last from=40u to=250u
meas tran ready_avdd_v find v(avdd) at=ready_up
meas tran ready_down when v(ready)=half fall=last from=250u to=450u
meas tran ready_off_avdd_v find v(avdd) at=ready_down
meas tran vcmo_v find v(vcmo) at=249u
meas tran vcmi_v find v(vcmi) at=249u
print ready_avdd_v ready_off_avdd_v vcmo_v vcmi_v
rusage all
.endc
.end
