ota_ac: differential and common-mode loops of ota1 and ota2 in the integrating phase
.options num_threads=1

.include $ROOT/benches/ota_loop.inc

.control
* differential voltage injection
alter @vprobe1p[acmag] = 1
alter @vprobe1n[acmag] = 1
alter @vprobe2p[acmag] = 1
alter @vprobe2n[acmag] = 1
ac dec 40 1 1g
let tv1 = -v(x1p)/v(g1p)
let tv2 = -v(x2p)/v(g2p)
let open1 = (v(out1p) - v(out1n))/(v(g1p) - v(g1n))
let open2 = (v(out2p) - v(out2n))/(v(g2p) - v(g2n))
let openmag1 = mag(open1)
let openmag2 = mag(open2)
let opendb1 = db(open1)
let opendb2 = db(open2)
meas ac ugb1 when openmag1=1 fall=1
meas ac ugb2 when openmag2=1 fall=1
meas ac gain1 find opendb1 at=1
meas ac gain2 find opendb2 at=1
let ugb1_mhz = ugb1/1e6
let ugb2_mhz = ugb2/1e6
let gain1_db = gain1
let gain2_db = gain2
print ugb1_mhz ugb2_mhz gain1_db gain2_db

* differential current injection
alter @vprobe1p[acmag] = 0
alter @vprobe1n[acmag] = 0
alter @vprobe2p[acmag] = 0
alter @vprobe2n[acmag] = 0
alter @iinject1p[acmag] = 1
alter @iinject1n[acmag] = 1
alter @iinject2p[acmag] = 1
alter @iinject2n[acmag] = 1
ac dec 40 1 1g
let forward1 = -i(vprobe1p)
let forward2 = -i(vprobe2p)
let ti1 = (1 - forward1)/forward1
let ti2 = (1 - forward2)/forward2
let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let loopmag1 = mag(loop1)
let loopmag2 = mag(loop2)
* phase wrapped to +-180 deg, so a margin above 180 deg reads as negative
let loopphase1 = 180/pi*ph(loop1)
let loopphase2 = 180/pi*ph(loop2)
meas ac cross1 when loopmag1=1 fall=1
meas ac cross2 when loopmag2=1 fall=1
meas ac phase1 find loopphase1 when loopmag1=1 fall=1
meas ac phase2 find loopphase2 when loopmag2=1 fall=1
let pm1_deg = 180 + phase1
let pm1_deg = pm1_deg - 360*(pm1_deg gt 180)
let pm2_deg = 180 + phase2
let pm2_deg = pm2_deg - 360*(pm2_deg gt 180)
print pm1_deg pm2_deg

* common-mode current into the outputs, cmfb free
alter @iinject1p[acmag] = 0
alter @iinject1n[acmag] = 0
alter @iinject2p[acmag] = 0
alter @iinject2n[acmag] = 0
alter @icommon1p[acmag] = 1
alter @icommon1n[acmag] = 1
alter @icommon2p[acmag] = 1
alter @icommon2n[acmag] = 1
ac dec 40 1 1g
let closed1 = (v(out1p) + v(out1n))/2
let closed2 = (v(out2p) + v(out2n))/2

* same with cmfb held at ac ground: the impedance ratio is 1 + loop gain
alter cshort1 = 1
alter cshort2 = 1
ac dec 40 1 1g
let held1 = (v(out1p) + v(out1n))/2
let held2 = (v(out2p) + v(out2n))/2
let common1 = held1/ac3.closed1 - 1
let common2 = held2/ac3.closed2 - 1
let commonmag1 = mag(common1)
let commonmag2 = mag(common2)
let commonphase1 = 180/pi*ph(common1)
let commonphase2 = 180/pi*ph(common2)
meas ac crosscm1 when commonmag1=1 fall=1
meas ac crosscm2 when commonmag2=1 fall=1
meas ac phasecm1 find commonphase1 when commonmag1=1 fall=1
meas ac phasecm2 find commonphase2 when commonmag2=1 fall=1
let pm_cm1_deg = 180 + phasecm1
let pm_cm1_deg = pm_cm1_deg - 360*(pm_cm1_deg gt 180)
let pm_cm2_deg = 180 + phasecm2
let pm_cm2_deg = pm_cm2_deg - 360*(pm_cm2_deg gt 180)
print pm_cm1_deg pm_cm2_deg
rusage all
.endc
.end
