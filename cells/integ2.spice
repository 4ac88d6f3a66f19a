.subckt integ2 v1p v1n v2p v2n vcmo vcmi ib ibdac pbias rst clr trim0 trim1 trim2 trim3 trim4 trim5 half cmpclk cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss
* junction areas: as=0 lets the kit compute them from w and ng

* reset buffer
xrip rstb rst avdd avdd sg13_lv_pmos w=2u l=0.13u
xrin rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xrop rsta rstb avdd avdd sg13_lv_pmos w=4u l=0.13u
xron rsta rstb vss vss sg13_lv_nmos w=2u l=0.13u

* c2 bottom plate on v1, held off in reset
xg1pa p1gb phi1 avdd avdd sg13_lv_pmos w=1u l=0.13u
xg1pb p1gb rstb avdd avdd sg13_lv_pmos w=1u l=0.13u
xg1na p1gb phi1 g1m vss sg13_lv_nmos w=1u l=0.13u
xg1nb g1m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xg1ip p1g p1gb avdd avdd sg13_lv_pmos w=4u l=0.13u
xg1in p1g p1gb vss vss sg13_lv_nmos w=2u l=0.13u

* c2 bottom plate on vcmo, held on in reset
xg2pa g2m phi2 avdd avdd sg13_lv_pmos w=2u l=0.13u
xg2pb p2gb rsta g2m avdd sg13_lv_pmos w=2u l=0.13u
xg2na p2gb phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xg2nb p2gb rsta vss vss sg13_lv_nmos w=0.5u l=0.13u
xg2ip p2g p2gb avdd avdd sg13_lv_pmos w=4u l=0.13u
xg2in p2g p2gb vss vss sg13_lv_nmos w=2u l=0.13u

* c2 top plate on the virtual ground, held off in reset
xg3pa p1egb phi1e avdd avdd sg13_lv_pmos w=1u l=0.13u
xg3pb p1egb rstb avdd avdd sg13_lv_pmos w=1u l=0.13u
xg3na p1egb phi1e g3m vss sg13_lv_nmos w=1u l=0.13u
xg3nb g3m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xg3ip p1eg p1egb avdd avdd sg13_lv_pmos w=2u l=0.13u
xg3in p1eg p1egb vss vss sg13_lv_nmos w=1u l=0.13u

* c2 top plate on vcmi, held on in reset
xg4pa g4m phi2e avdd avdd sg13_lv_pmos w=2u l=0.13u
xg4pb p2egb rsta g4m avdd sg13_lv_pmos w=2u l=0.13u
xg4na p2egb phi2e vss vss sg13_lv_nmos w=0.5u l=0.13u
xg4nb p2egb rsta vss vss sg13_lv_nmos w=0.5u l=0.13u
xg4ip p2eg p2egb avdd avdd sg13_lv_pmos w=2u l=0.13u
xg4in p2eg p2egb vss vss sg13_lv_nmos w=1u l=0.13u

* clear in phi1 of the first cycle of a bit
xcbp clrb clr avdd avdd sg13_lv_pmos w=1u l=0.13u
xcbn clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u
xclpa g5m clrb avdd avdd sg13_lv_pmos w=2u l=0.13u
xclpb clx phi1b g5m avdd sg13_lv_pmos w=2u l=0.13u
xclna clx clrb vss vss sg13_lv_nmos w=0.5u l=0.13u
xclnb clx phi1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xclbp clrp1b clx avdd avdd sg13_lv_pmos w=2u l=0.13u
xclbn clrp1b clx vss vss sg13_lv_nmos w=1u l=0.13u
xclip clrp1 clrp1b avdd avdd sg13_lv_pmos w=4u l=0.13u
xclin clrp1 clrp1b vss vss sg13_lv_nmos w=2u l=0.13u

* ota2 and its trim dac
xota wgp wgn v2p v2n o1p o1n cmfb ib vcmo phi1 phi1b phi2 phi2b avdd vss ota
xdac trim0 trim1 trim2 trim3 trim4 trim5 half o1p o1n ibdac pbias avdd vss trimdac

* capacitor array: the p side of c2 lands on wgn and moves v2p
xcap c2bp c2tp c2bn c2tn v2p cbtp v2n cbtn capa2

* c2: crossed, so v1 enters with a plus sign, without delay
xc21p v1n c2bp p1g p1gb avdd vss tgate wn=10u wp=10u
xc22p vcmo c2bp p2g p2gb avdd vss tgate wn=10u wp=10u
xc21n v1p c2bn p1g p1gb avdd vss tgate wn=10u wp=10u
xc22n vcmo c2bn p2g p2gb avdd vss tgate wn=10u wp=10u
xc23p c2tp p1eg wgn vss sg13_lv_nmos w=2u l=0.13u
xc24p c2tp p2eg vcmi vss sg13_lv_nmos w=2u l=0.13u
xc23n c2tn p1eg wgp vss sg13_lv_nmos w=2u l=0.13u
xc24n c2tn p2eg vcmi vss sg13_lv_nmos w=2u l=0.13u

* cb: feedback broken at the virtual ground, as in integ1
xcbsp cbtp rstb wgn vss sg13_lv_nmos w=20u l=0.13u
xcbsn cbtn rstb wgp vss sg13_lv_nmos w=20u l=0.13u

* reset to idle: cb input plates and ota2 inputs on vcmi, ota2 open loop
xcbrp cbtp rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xcbrn cbtn rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xwgrp wgp rsta vcmi vss sg13_lv_nmos w=2u l=0.13u
xwgrn wgn rsta vcmi vss sg13_lv_nmos w=2u l=0.13u

* clear: both shorts, since an open-loop miller ota keeps its state on the miller capacitors
xclr v2p v2n clrp1 clrp1b avdd vss tgate wn=10u wp=10u
xclr1 o1p o1n clrp1 clrp1b avdd vss tgate wn=4u wp=4u

* comparator on v2
xcmp v2p v2n cmpclk cmp cmpb avdd vss strongarm
.ends
