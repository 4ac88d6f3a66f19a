* both integrators with their bias, clock phases held at the levels of one phase (phase1, phase2)

* supply, references and input
vavdd avdd 0 {vdd}
* each block draws avdd through its own ammeter
vmeterbias avdd avddbias 0
vmeter1 avdd avdd1 0
vmeter2 avdd avdd2 0
vvss vss 0 0
vdvdd dvdd 0 {dvdd}
xbias avddbias vss vcm vcmi ib1 ib2 ib3 pbias ready bias
cloadv vcm vss 10p
* the front end's 200 ohm stays out of the filter's own noise, so it is noiseless
vinput input 0 {vdd/2}
rinp input inp 200 noisy=0
rinn input inn 200 noisy=0

* phases held at dc
vphi1 phi1 0 {vdd*phase1}
vphi1b phi1b 0 {vdd*(1-phase1)}
vphi1e phi1e 0 {vdd*phase1}
vphi1eb phi1eb 0 {vdd*(1-phase1)}
vphi2 phi2 0 {vdd*phase2}
vphi2b phi2b 0 {vdd*(1-phase2)}
vphi2e phi2e 0 {vdd*phase2}
vphi2eb phi2eb 0 {vdd*(1-phase2)}

* logic: filtering, middle trim code, comparator idle
vrst rst 0 0
vclr clr 0 0
vtrimlow triml 0 0
vtrimhigh trimh 0 {dvdd}
vcmpclk cmpclk 0 0

xint1 inp inn v2p v2n outp outn vcm vcmi ib1 rst phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd1 vss integ1
xint2 outp outn v2p v2n vcm vcmi ib2 ib3 pbias rst clr triml triml triml triml triml trimh triml cmpclk cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd2 vss integ2

* loads: 1 pf on each output
cloadp outp vss 1p
cloadn outn vss 1p

* dc servos
* every ota input sits between capacitors only, and the switched-capacitor cmfb has no dc solution either.
* servos of gain 1000 set the output common mode, the output difference and the input common mode at dc,
* through 1e9 ohm, 1 mF and 1e9 ohm. the gain covers the nanoampere of switch leakage that these nodes carry.
* the poles near 0.2 uHz lie far below the noise band, and the resistors are noiseless so that they add nothing to it.
bcommon1 common1 0 v = v(xint1.xota.cmref) + 1000*((v(outp) + v(outn))/2 - v(vcm))
rcommon1 common1 heldc1 1e9 noisy=0
cheldc1 heldc1 0 1m
risolate1 heldc1 xint1.cmfb 1e9 noisy=0
bdifference1 difference1 0 v = 1000*(v(outn) - v(outp))
rdifference1 difference1 heldd1 1e9 noisy=0
cheldd1 heldd1 0 1m
binput1 input1 0 v = v(vcmi) + 1000*(v(vcmi) - (v(xint1.vgp) + v(xint1.vgn))/2)
rinput1 input1 heldi1 1e9 noisy=0
cheldi1 heldi1 0 1m
bgate1p gate1p 0 v = v(heldi1) + v(heldd1)/2
bgate1n gate1n 0 v = v(heldi1) - v(heldd1)/2
rgate1p gate1p xint1.vgp 1e9 noisy=0
rgate1n gate1n xint1.vgn 1e9 noisy=0

bcommon2 common2 0 v = v(xint1.xota.cmref) + 1000*((v(v2p) + v(v2n))/2 - v(vcm))
rcommon2 common2 heldc2 1e9 noisy=0
cheldc2 heldc2 0 1m
risolate2 heldc2 xint2.cmfb 1e9 noisy=0
bdifference2 difference2 0 v = 1000*(v(v2n) - v(v2p))
rdifference2 difference2 heldd2 1e9 noisy=0
cheldd2 heldd2 0 1m
binput2 input2 0 v = v(vcmi) + 1000*(v(vcmi) - (v(xint2.wgp) + v(xint2.wgn))/2)
rinput2 input2 heldi2 1e9 noisy=0
cheldi2 heldi2 0 1m
bgate2p gate2p 0 v = v(heldi2) + v(heldd2)/2
bgate2n gate2n 0 v = v(heldi2) - v(heldd2)/2
rgate2p gate2p xint2.wgp 1e9 noisy=0
rgate2n gate2n xint2.wgn 1e9 noisy=0

* noise outputs: differential voltage across each capacitor, and the virtual grounds
bcin cin 0 v = v(xint1.cintp) - v(xint1.cinbp) - v(xint1.cintn) + v(xint1.cinbn)
bcd cd 0 v = v(xint1.cdtp) - v(xint1.cdbp) - v(xint1.cdtn) + v(xint1.cdbn)
bc3 c3 0 v = v(xint1.c3tp) - v(xint1.c3bp) - v(xint1.c3tn) + v(xint1.c3bn)
bca ca 0 v = v(xint1.catp) - v(outp) - v(xint1.catn) + v(outn)
bc2 c2 0 v = v(xint2.c2tp) - v(xint2.c2bp) - v(xint2.c2tn) + v(xint2.c2bn)
bcb cb 0 v = v(xint2.cbtp) - v(v2p) - v(xint2.cbtn) + v(v2n)
bground1 ground1 0 v = v(xint1.vgp) - v(xint1.vgn)
bground2 ground2 0 v = v(xint2.wgp) - v(xint2.wgn)

* .noise needs an input source, whose input-referred figure is not used
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0
