.subckt pritone inp inn outp outn vcm clk rst clr cmpen half trim0 trim1 trim2 trim3 trim4 trim5 cmp ready avdd vss
xbias avdd vss vcm vcmi ib1 ib2 ib3 pbias ready bias
xclock clk cmpen phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb cmpclk avdd vss nocgen
xint1 inp inn v2p v2n outp outn vcm vcmi ib1 rst phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss integ1
xint2 outp outn v2p v2n vcm vcmi ib2 ib3 pbias rst clr trim0 trim1 trim2 trim3 trim4 trim5 half cmpclk cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb avdd vss integ2

* wire: phase lines run the length of both integrators
cwp1 phi1 vss 150f
cwp1b phi1b vss 150f
cwp1e phi1e vss 150f
cwp2 phi2 vss 150f
cwp2b phi2b vss 150f
cwp2e phi2e vss 150f
.ends
