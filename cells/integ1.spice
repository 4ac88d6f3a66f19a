* ota1 sizes, shared with the ota benches: 1.5 times the pair current of ota2 and 6 pF of miller capacitance,
* because the noise that ca holds at the end of phi2 falls with the miller capacitance at the same bandwidth.
* the shorter nulling resistor keeps the zero near 8 mhz. tail and load fingers keep the width of their
* mirrors' diodes: wider fingers shifted the current ratios and put v1's common mode 140 mv high
.param ota1_pairw=150u ota1_pairng=10 ota1_loadw=96u ota1_tailw=30u ota1_miller=63.2u ota1_null=20.4u
+ ota1_loadng=12 ota1_tailng=6

.subckt integ1 inp inn v2p v2n outp outn vcmo vcmi ib rst phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss
* junction areas: as=0 lets the kit compute them from w and ng

* reset buffer
xrip rstb rst avdd avdd sg13_lv_pmos w=2u l=0.13u
xrin rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
* drives eight reset switches
xrop rsta rstb avdd avdd sg13_lv_pmos w=4u l=0.13u
xron rsta rstb vss vss sg13_lv_nmos w=2u l=0.13u

* input and c3 sampling phase, held off in reset
xg1pa p1gb phi1 avdd avdd sg13_lv_pmos w=1u l=0.13u
xg1pb p1gb rstb avdd avdd sg13_lv_pmos w=1u l=0.13u
xg1na p1gb phi1 g1m vss sg13_lv_nmos w=1u l=0.13u
xg1nb g1m rstb vss vss sg13_lv_nmos w=1u l=0.13u
* drives four 10u gates
xg1ip p1g p1gb avdd avdd sg13_lv_pmos w=4u l=0.13u
xg1in p1g p1gb vss vss sg13_lv_nmos w=2u l=0.13u

* vcmo phase of cin and c3, held on in reset
xg2pa g2m phi2 avdd avdd sg13_lv_pmos w=2u l=0.13u
xg2pb p2gb rsta g2m avdd sg13_lv_pmos w=2u l=0.13u
xg2na p2gb phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xg2nb p2gb rsta vss vss sg13_lv_nmos w=0.5u l=0.13u
xg2ip p2g p2gb avdd avdd sg13_lv_pmos w=4u l=0.13u
xg2in p2g p2gb vss vss sg13_lv_nmos w=2u l=0.13u

* ota1
xota vgp vgn outp outn o1p o1n cmfb ib vcmo phi1 phi1b phi2 phi2b avdd vss ota
+ pairw={ota1_pairw} pairng={ota1_pairng} loadw={ota1_loadw} tailw={ota1_tailw} millerside={ota1_miller}
+ nulll={ota1_null} loadng={ota1_loadng} tailng={ota1_tailng}

* capacitor arrays: the p side of each branch lands on vgn and moves outp
xcap cinbp cintp cinbn cintn cdbp cdtp cdbn cdtn c3bp c3tp c3bn c3tn outp catp outn catn capa1

* cin: 2 pf bottom plate, 10u for mid-swing settling at ss_cold
xcin1p inp cinbp p1g p1gb avdd vss tgate wn=10u wp=10u
xcin2p vcmo cinbp p2g p2gb avdd vss tgate wn=10u wp=10u
xcin1n inn cinbn p1g p1gb avdd vss tgate wn=10u wp=10u
xcin2n vcmo cinbn p2g p2gb avdd vss tgate wn=10u wp=10u
* top plates sit at vcmi, where an nmos alone has 0.25 v of overdrive
xcin3p cintp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xcin4p cintp phi2e vgn vss sg13_lv_nmos w=2u l=0.13u
xcin3n cintn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xcin4n cintn phi2e vgp vss sg13_lv_nmos w=2u l=0.13u

* cd: samples the opposite output, so the loss comes one period late
xcd1p outn cdbp phi1 phi1b avdd vss tgate wn=4u wp=4u
xcd2p vcmo cdbp phi2 phi2b avdd vss tgate wn=4u wp=4u
xcd1n outp cdbn phi1 phi1b avdd vss tgate wn=4u wp=4u
xcd2n vcmo cdbn phi2 phi2b avdd vss tgate wn=4u wp=4u
* 0.5 pf: smallest nmos that settles it
xcd3p cdtp phi1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xcd4p cdtp phi2e vgn vss sg13_lv_nmos w=1u l=0.13u
xcd3n cdtn phi1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xcd4n cdtn phi2e vgp vss sg13_lv_nmos w=1u l=0.13u

* c3: crossed, so v2 enters with a minus sign; open in reset
xc31p v2n c3bp p1g p1gb avdd vss tgate wn=10u wp=10u
xc32p vcmo c3bp p2g p2gb avdd vss tgate wn=10u wp=10u
xc31n v2p c3bn p1g p1gb avdd vss tgate wn=10u wp=10u
xc32n vcmo c3bn p2g p2gb avdd vss tgate wn=10u wp=10u
xc33p c3tp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xc34p c3tp phi2e vgn vss sg13_lv_nmos w=2u l=0.13u
xc33n c3tn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xc34n c3tn phi2e vgp vss sg13_lv_nmos w=2u l=0.13u

* ca: the feedback is broken at the virtual ground, where an nmos conducts well.
* a series switch at the output plate would sit at mid-swing and cost phase margin.
* 20u: about 150 ohm at ss_cold, pole far above the loop's unity gain
xcasp catp rstb vgn vss sg13_lv_nmos w=20u l=0.13u
xcasn catn rstb vgp vss sg13_lv_nmos w=20u l=0.13u

* reset to idle: input plates and ota inputs on vcmi, outputs and first stage shorted.
* nothing ties the ota1 outputs to vcmo, so an offset-saturated ota1 cannot pull the ladder.
xcarp catp rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xcarn catn rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xvgrp vgp rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xvgrn vgn rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xshort outp outn rsta rstb avdd vss tgate wn=10u wp=10u
xshort1 o1p o1n rsta rstb avdd vss tgate wn=4u wp=4u

* wire, ota1's own first stage and outputs included
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwop outp vss 70f
cwon outn vss 70f
cwo1p o1p vss 10f
cwo1n o1n vss 10f
.ends
