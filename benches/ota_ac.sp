ota_ac: differential and common-mode loops of ota1 and ota2 in the integrating phase
.options num_threads=1

* supply and references
vsupply avdd 0 {vdd}
vdigital high 0 {dvdd}
rvcmitop avdd vcmi 300k
rvcmibottom vcmi 0 100k
cvcmi vcmi 0 5p
rvcmotop avdd vcmo 100k
rvcmobottom vcmo 0 100k
cvcmo vcmo 0 10p

* clocks held in phi2, refresh capacitors across the sense capacitors
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* bias block sinks
ibias1 ib1 0 10u
ibias2 ib2 0 10u

* ota1: ca feedback, cin + cd + c3 on the input node, 7.3 pF load with the pad
xota1 g1p g1n out1p out1n f1p f1n cmfb1 ib1 vcmo phi1 phi1b phi2 phi2b avdd 0 ota
vprobe1p g1p x1p dc 0 ac 0
vprobe1n g1n x1n dc 0 ac 0 180
iinject1p 0 x1p dc 0 ac 0
iinject1n 0 x1n dc 0 ac 0 180
cfeedback1p x1p out1n 10.5p
cfeedback1n x1n out1p 10.5p
cinput1p x1p 0 4.75p
cinput1n x1n 0 4.75p
* wire
cwire1p x1p 0 0.1p
cwire1n x1n 0 0.1p
cwireo1p f1p 0 10f
cwireo1n f1n 0 10f
rinput1p x1p bias1p 1e8
rinput1n x1n bias1n 1e8
cload1p out1p 0 7.3p
cload1n out1n 0 7.3p
icommon1p 0 out1p dc 0 ac 0
icommon1n 0 out1n dc 0 ac 0
cshort1 cmfb1 0 1e-18

* ota2: cb feedback, c2 on the input node, 4 pF load, trim dac at the middle code
xota2 g2p g2n out2p out2n f2p f2n cmfb2 ib2 vcmo phi1 phi1b phi2 phi2b avdd 0 ota
xdac2 0 0 0 0 0 high 0 f2p f2n ibdac2 pbias avdd 0 trimdac
* the dac's step follows the bias core, so the dac takes its current and pbias from a bias block
xbias avdd 0 vcmobias vcmibias ibdac2 ibspare1 ibspare2 pbias ready bias
xspare1 ibspare1 ibspare1 avdd avdd sg13_lv_pmos w=20u l=2u ng=4
xspare2 ibspare2 ibspare2 avdd avdd sg13_lv_pmos w=20u l=2u ng=4
vprobe2p g2p x2p dc 0 ac 0
vprobe2n g2n x2n dc 0 ac 0 180
iinject2p 0 x2p dc 0 ac 0
iinject2n 0 x2n dc 0 ac 0 180
cfeedback2p x2p out2n 10p
cfeedback2n x2n out2p 10p
cinput2p x2p 0 1.75p
cinput2n x2n 0 1.75p
* wire
cwire2p x2p 0 0.1p
cwire2n x2n 0 0.1p
rinput2p x2p bias2p 1e8
rinput2n x2n bias2n 1e8
cload2p out2p 0 4p
cload2n out2n 0 4p
icommon2p 0 out2p dc 0 ac 0
icommon2n 0 out2n dc 0 ac 0
cshort2 cmfb2 0 1e-18

* dc servos
* the switched-capacitor cmfb has no dc solution, so the first servo sets cmfb = cmref + vocm - vcmo at dc,
* which is the state it refreshes to. the second nulls the differential output through the input bias
* resistors, as the trim does, because the middle dac code leaves half an lsb that would saturate ota2.
* their poles near 0.2 uHz keep both out of every loop above 1 Hz.
bservo1 servo1 0 v = (v(out1p) + v(out1n))/2 - v(vcmo) + v(xota1.cmref)
rservo1 servo1 hold1 1e9
chold1 hold1 0 1m
risolate1 hold1 cmfb1 1e9
bdifference1 difference1 0 v = v(out1n) - v(out1p)
rdifference1 difference1 nulled1 1e9
cnulled1 nulled1 0 1m
bbias1p bias1p 0 v = v(vcmi) + v(nulled1)/2
bbias1n bias1n 0 v = v(vcmi) - v(nulled1)/2
bservo2 servo2 0 v = (v(out2p) + v(out2n))/2 - v(vcmo) + v(xota2.cmref)
rservo2 servo2 hold2 1e9
chold2 hold2 0 1m
risolate2 hold2 cmfb2 1e9
bdifference2 difference2 0 v = v(out2n) - v(out2p)
rdifference2 difference2 nulled2 1e9
cnulled2 nulled2 0 1m
bbias2p bias2p 0 v = v(vcmi) + v(nulled2)/2
bbias2n bias2n 0 v = v(vcmi) - v(nulled2)/2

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
