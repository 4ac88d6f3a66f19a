.subckt bias avdd vss vcmo vcmi ib1 ib2 ib3 pbias ready
* the kit computes junction areas when as=0, so as/ad/ps/pd are left out

* constant-gm core
* mn2 and mp3 are cascoded: without, mn2's drain followed avdd and the current rose 6 to 8% over 1.08 to 1.32 V
xmn1 nbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=1
* mn1's width, stacked as a diode: biases the n cascodes from the left branch
xmn1c ncascode ncascode nbias vss sg13_lv_nmos w=8u l=1u ng=1
* 8x mn1: about 90 mV of gate-source difference across the resistor
xmn2 ndrain nbias source vss sg13_lv_nmos w=64u l=2u ng=8
* mn2's width: mn2 and mn2c each keep 40 mV over saturation at 1.08 V
xmn2c pcore ncascode ndrain vss sg13_lv_nmos w=64u l=1u ng=8
* 19 kohm: 4.3 uA per core branch at tt
xrcore source vss vss rppd w=1u l=73u b=0
xmp3 pdrain3 pcore avdd avdd sg13_lv_pmos w=8u l=4u ng=1
xmp4 pdrain4 pcore avdd avdd sg13_lv_pmos w=8u l=4u ng=1
* wide and short for a low saturation voltage: mp4 and mp4c share mp4's gate voltage, 0.53 V at ff_hot
xmp3c ncascode pcascode pdrain3 avdd sg13_lv_pmos w=32u l=0.5u ng=4
xmp4c pcore pcascode pdrain4 avdd sg13_lv_pmos w=32u l=0.5u ng=4

* p cascode bias
* mp4 at twice its length over an eighth of the cascode, gates on the lower drain: the upper device
* runs in triode and holds mp3 and mp4 50 to 110 mV over saturation from ss_cold to ff_hot
xmpstacktop pmiddle pcascode avdd avdd sg13_lv_pmos w=8u l=8u ng=1
xmpstackbottom pcascode pcascode pmiddle avdd sg13_lv_pmos w=4u l=0.5u ng=1
xmnstack pcascode nbias vss vss sg13_lv_nmos w=8u l=2u ng=1

* pbias output
* copies of mn1, mn1c and mp4: the dac's step source copies a diode at the core current
xmnout outsource nbias vss vss sg13_lv_nmos w=8u l=2u ng=1
xmnoutc pbias ncascode outsource vss sg13_lv_nmos w=8u l=1u ng=1
xmpout pbias pbias avdd avdd sg13_lv_pmos w=8u l=4u ng=1

* start-up
* driven by the current detector, so it is off and draws nothing once the core passes half current
* weak: a kick of a few uA
xmstart pcore startn vss vss sg13_lv_nmos w=0.3u l=2u ng=1
* the cascode gate rises with avdd while the core is off and holds both p cascodes off, so it is pulled too
xmstartcascode pcascode startn vss vss sg13_lv_nmos w=0.3u l=2u ng=1

* current outputs
* 2x mn1 each: 10.5 uA into a 0.6 V drain at tt, saturated from 0.3 V
xmib1 ib1 nbias vss vss sg13_lv_nmos w=16u l=2u ng=2
xmib2 ib2 nbias vss vss sg13_lv_nmos w=16u l=2u ng=2
xmib3 ib3 nbias vss vss sg13_lv_nmos w=16u l=2u ng=2
* wire
c1 ib1 vss 20f
c2 ib2 vss 20f
c3 ib3 vss 20f

* references
* four equal legs of 99 kohm: 3 uA at 1.2 V
xrleg1 avdd tap vss rppd w=0.5u l=190u b=0
xrleg2 tap vcmo vss rppd w=0.5u l=190u b=0
xrleg3 vcmo vcmi vss rppd w=0.5u l=190u b=0
xrleg4 vcmi vss vss rppd w=0.5u l=190u b=0
* decoupling: 10 pF on vcmo, 5 pF on vcmi
xcvcmo1 vcmo vss cap_cmim w=57.7u l=57.7u
xcvcmo2 vcmo vss cap_cmim w=57.7u l=57.7u
xcvcmi vcmi vss cap_cmim w=57.7u l=57.7u

* current detector
* half the core current against 4x mn1 on 200 squares of rppd: they cross near half the final current.
* the p side copies pbias, not pcore: at low supply the right branch runs ahead of the left, and a copy
* of pcore tripped at 15% of the final current
xmpdet detect pbias avdd avdd sg13_lv_pmos w=4u l=4u ng=1
xmndet detect nbias dsource vss sg13_lv_nmos w=32u l=2u ng=4
xrdet dsource vss vss rppd w=1u l=200u b=0

* ota2 headroom replica
* narrow tail with twice the saturation voltage of the ota2 tail, so it passes 3/4 of its current only while ota2's tail would keep about 0.19 V
xmnrep rtail nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmprep rtail rtail avdd avdd sg13_lv_pmos w=0.5u l=4u ng=1
xmptail tail rtail avdd avdd sg13_lv_pmos w=0.5u l=4u ng=1
* input device: ota2 pair density at l=0.5u, bulk on its source
xmpin pair vcmi tail tail sg13_lv_pmos w=2.5u l=0.5u ng=1
* 3:4 mirror against a full tail copy: the pair must pass 3/4 of the tail
xmnpair pair pair vss vss sg13_lv_nmos w=3u l=1u ng=3
xmnsink starve pair vss vss sg13_lv_nmos w=4u l=1u ng=4
xmpref starve rtail avdd avdd sg13_lv_pmos w=0.5u l=4u ng=1

* ready logic, minimum sizes
xmstartp startn detect avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmstartn startn detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnorp1 norp startn avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnorp2 readyi starve norp avdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnorn1 readyi startn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnorn2 readyi starve vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbufp1 readyb readyi avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbufn1 readyb readyi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* output: level shifter and wire in under 1 ns
xmbufp2 ready readyb avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbufn2 ready readyb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* wire
c4 ready vss 50f
.ends bias
