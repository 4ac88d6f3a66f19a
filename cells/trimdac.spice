.subckt trimdac b0 b1 b2 b3 b4 b5 half o1p o1n ibias pbias avdd vss
* the kit computes junction areas when as=0, so as/ad/ps/pd are left out

* bias
* diode for the 10 uA sunk by the bias block, as in the ota
xbiasdiode ibias ibias avdd avdd sg13_lv_pmos w=20u l=2u ng=4
* 2.5 uA replica tail: the ota2 tail over 8
xreplicatail replicatail ibias avdd avdd sg13_lv_pmos w=5u l=2u ng=1

* step voltage
* a copy of the core current into rhigh: the core current is ptat over rppd and rhigh falls
* with temperature, so the step follows neither avdd nor, to first order, temperature
xstepsource upper pbias avdd avdd sg13_lv_pmos w=8u l=4u ng=1
xstepresistor upper lower vss rhigh w=2u l=4.8u b=0
* puts the replica gates near vcmi, where the ota2 pair sits
xstepbottom lower vss vss rhigh w=0.5u l=21u b=0

* replica of the ota2 pair
* the ota2 pair device at 1/8 width, so it runs at the same current density and gm over current
xreplicaa replicaa lower replicatail replicatail sg13_lv_pmos w=12.5u l=0.5u ng=5
xreplicab replicab upper replicatail replicatail sg13_lv_pmos w=12.5u l=0.5u ng=5

* difference current
* replicab's current is subtracted at replicaa, so only gm times the step voltage reaches the delta diode
xsubtractdiode replicab replicab vss vss sg13_lv_nmos w=6u l=4u ng=1
xsubtractmirror replicaa replicab vss vss sg13_lv_nmos w=6u l=4u ng=1
* a third of the subtract width, the nominal current ratio, so both drains sit at about the same voltage
xdeltadiode replicaa replicaa vss vss sg13_lv_nmos w=2u l=4u ng=1
* cascode: the unit diode sits near 0.8 V, and without it the mirror's low output resistance adds 25% to the step
xdeltamirror deltadrain replicaa vss vss sg13_lv_nmos w=2u l=4u ng=1
xdeltacascode unitgate cascodebias deltadrain vss sg13_lv_nmos w=2u l=4u ng=1
* two stacked delta-diode copies at about the delta current put the cascode source at the delta diode voltage
xcascodetail cascodebias ibias avdd avdd sg13_lv_pmos w=0.7u l=2u ng=1
xcascodeupper cascodebias cascodebias cascodestack vss sg13_lv_nmos w=2u l=4u ng=1
xcascodelower cascodestack cascodestack vss vss sg13_lv_nmos w=2u l=4u ng=1
* five units in parallel: each unit carries a fifth of the difference current, twice the first cut's,
* because the ota2 pair runs at twice its current and the step falls with its gm
xunitdiode unitgate unitgate avdd avdd sg13_lv_pmos w=5u l=8u ng=5

* common-mode return
* each o1 node loses what the dac gives it on average, so the ota2 pair keeps the ota1 current.
* 32 unit copies into a diode mirrored 1:1, because a scaled nmos mirror tracks the units poorly at ss.
xreturnsource returngate unitgate avdd avdd sg13_lv_pmos w=32u l=8u ng=32
xreturndiode returngate returngate vss vss sg13_lv_nmos w=4u l=4u ng=2
xreturnp o1p returngate vss vss sg13_lv_nmos w=4u l=4u ng=2
xreturnn o1n returngate vss vss sg13_lv_nmos w=4u l=4u ng=2

* bit buffers on avdd
xbuffer0 b0 bar0 true0 avdd vss trimdacbuffer
xbuffer1 b1 bar1 true1 avdd vss trimdacbuffer
xbuffer2 b2 bar2 true2 avdd vss trimdacbuffer
xbuffer3 b3 bar3 true3 avdd vss trimdacbuffer
xbuffer4 b4 bar4 true4 avdd vss trimdacbuffer
xbuffer5 b5 bar5 true5 avdd vss trimdacbuffer
xbufferhalf half barhalf truehalf avdd vss trimdacbuffer

* steering
* bit high: bar low, current to o1p; long channel keeps the off leakage far below a unit
xsteer0p bit0 bar0 o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer0n bit0 true0 o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer1p bit1 bar1 o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer1n bit1 true1 o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer2p bit2 bar2 o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer2n bit2 true2 o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer3p bit3 bar3 o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer3n bit3 true3 o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer4p bit4 bar4 o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer4n bit4 true4 o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer5p bit5 bar5 o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteer5n bit5 true5 o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteerhalfp bithalf barhalf o1p avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsteerhalfn bithalf truehalf o1n avdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* unit sources
* 1u x 8u: about 72 nA at tt, enough area that the msb step error stays near a quarter lsb
xbit0unit01 bit0 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit1unit01 bit1 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit1unit02 bit1 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit2unit01 bit2 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit2unit02 bit2 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit2unit03 bit2 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit2unit04 bit2 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit01 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit02 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit03 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit04 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit05 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit06 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit07 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit3unit08 bit3 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit01 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit02 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit03 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit04 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit05 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit06 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit07 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit08 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit09 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit10 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit11 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit12 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit13 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit14 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit15 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit4unit16 bit4 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit01 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit02 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit03 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit04 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit05 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit06 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit07 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit08 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit09 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit10 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit11 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit12 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit13 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit14 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit15 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit16 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit17 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit18 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit19 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit20 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit21 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit22 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit23 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit24 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit25 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit26 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit27 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit28 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit29 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit30 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit31 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xbit5unit32 bit5 unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
* half unit: two units in series
xhalfupper halfmid unitgate avdd avdd sg13_lv_pmos w=1u l=8u ng=1
xhalflower bithalf unitgate halfmid avdd sg13_lv_pmos w=1u l=8u ng=1
.ends

.subckt trimdacbuffer input bar true avdd vss
* two avdd inverters: the dvdd bit gets full avdd levels before it reaches the switches
xbarn bar input vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbarp bar input avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xtruen true bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtruep true bar avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
