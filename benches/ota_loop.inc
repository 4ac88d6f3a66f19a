* ota1's sizes
.include $ROOT/cells/integ1.spice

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
+ pairw={ota1_pairw} pairng={ota1_pairng} loadw={ota1_loadw} tailw={ota1_tailw} millerside={ota1_miller}
+ nulll={ota1_null} loadng={ota1_loadng} tailng={ota1_tailng}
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
bdifference1 difference1 0 v = v(out1n) - v(out1p) + v(target)
rdifference1 difference1 nulled1 1e9
cnulled1 nulled1 0 1m
bbias1p bias1p 0 v = v(vcmi) + v(nulled1)/2
bbias1n bias1n 0 v = v(vcmi) - v(nulled1)/2
bservo2 servo2 0 v = (v(out2p) + v(out2n))/2 - v(vcmo) + v(xota2.cmref)
rservo2 servo2 hold2 1e9
chold2 hold2 0 1m
risolate2 hold2 cmfb2 1e9
bdifference2 difference2 0 v = v(out2n) - v(out2p) + v(target)
rdifference2 difference2 nulled2 1e9
cnulled2 nulled2 0 1m
bbias2p bias2p 0 v = v(vcmi) + v(nulled2)/2
bbias2n bias2n 0 v = v(vcmi) - v(nulled2)/2

* differential output that the servos hold at dc
vtarget target 0 0
