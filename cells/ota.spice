.subckt ota inp inn outp outn o1p o1n cmfb ibias vcmo phi1 phi1b phi2 phi2b avdd vss
+ pairw=100u pairng=20 loadw=64u loadng=8 tailw=20u tailng=4 millerside=51.6u nulll=23u
* the kit computes junction areas when as=0, so as/ad/ps/pd are left out

* bias
* diode for the 10 uA sunk by the bias block, 0.5 uA/um at l=2u like the tail and reference sources
xbiasdiode ibias ibias avdd avdd sg13_lv_pmos w=20u l=2u ng=4
* 2.5 uA each into the three nmos reference diodes
xloadref loadgate ibias avdd avdd sg13_lv_pmos w=5u l=2u ng=1
xcmref cmref ibias avdd avdd sg13_lv_pmos w=5u l=2u ng=1
xcascref cascodegate ibias avdd avdd sg13_lv_pmos w=5u l=2u ng=1
* load density at 2.5 uA: sets the load gate
xloaddiode loadgate loadgate vss vss sg13_lv_nmos w=16u l=8u ng=2
* replica of the cmfb device: the level the cmfb node must hold
xcmdiode cmref cmref vss vss sg13_lv_nmos w=1u l=4u ng=1
* cascode replica at 1/10 of the cascode over 70 kohm: output device vds near 0.2 V
xcascdiode cascodegate cascodegate cascodefoot vss sg13_lv_nmos w=2u l=0.5u ng=1
xcascres cascodefoot vss vss rhigh w=0.5u l=26u b=0

* tail
* fixed half: 10 uA in ota2
xtailfixed tail ibias avdd avdd sg13_lv_pmos w={tailw} l=2u ng={tailng}
* cmfb half: 10 uA when cmfb equals cmref
xtailcm tail tailgate avdd avdd sg13_lv_pmos w={tailw} l=2u ng={tailng}
xtaildiode tailgate tailgate avdd avdd sg13_lv_pmos w=5u l=2u ng=1
* long and narrow: low gm keeps the common-mode loop well inside the differential one
xcmdevice tailgate cmfb vss vss sg13_lv_nmos w=1u l=4u ng=1

* input pair
* 0.1 uA/um: weak inversion, gm near 250 uS at 10 uA. l=0.5u halves the gate capacitance,
* which counts against the feedback factor in the noise gain
xpairp o1p inp tail tail sg13_lv_pmos w={pairw} l=0.5u ng={pairng}
xpairn o1n inn tail tail sg13_lv_pmos w={pairw} l=0.5u ng={pairng}

* first-stage loads
* long channel for output resistance, 10 uA each in ota2
xloadp o1p loadgate vss vss sg13_lv_nmos w={loadw} l=8u ng={loadng}
xloadn o1n loadgate vss vss sg13_lv_nmos w={loadw} l=8u ng={loadng}

* output stage
* 25 uA: gm near 500 uS puts the second pole near the loop crossover with 7.3 pF
xdrivep cascodep o1p vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xdriven cascoden o1n vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* cascode: without it the output nmos limits the second stage to about 30
xcascodep outp cascodegate cascodep vss sg13_lv_nmos w=20u l=0.5u ng=4
xcascoden outn cascodegate cascoden vss sg13_lv_nmos w=20u l=0.5u ng=4
* 25 uA current-source loads in strong inversion: their noise reaches the output directly above the
* loop's crossover, so their gm is kept at about a third of a weak-inversion device's
xsourcep outp sourcegate avdd avdd sg13_lv_pmos w=25u l=8u ng=10
xsourcen outn sourcegate avdd avdd sg13_lv_pmos w=25u l=8u ng=10
* 2.5 uA diode one source finger wide; the sink is narrower than the load diode for its higher drain voltage
xsourcediode sourcegate sourcegate avdd avdd sg13_lv_pmos w=2.5u l=8u ng=1
xsourcesink sourcegate loadgate vss vss sg13_lv_nmos w=14u l=8u ng=2

* miller compensation
* 4 pF in ota2 with twice the pair current of the first cut: the held noise falls with the miller
* capacitance, while the bandwidth and the open-loop gain at the strobe of the trim search stay
xmillerp outp zerop cap_cmim w={millerside} l={millerside}
xmillern outn zeron cap_cmim w={millerside} l={millerside}
* nulling resistor: left-half-plane zero near 8 MHz lifts the phase at the crossover
xnullp zerop o1p vss rppd w=1u l={nulll} b=0
xnulln zeron o1n vss rppd w=1u l={nulll} b=0

* switched-capacitor cmfb
* sense capacitors, 0.15 pF each
xsensep outp cmfb cap_cmim w=10u l=10u
xsensen outn cmfb cap_cmim w=10u l=10u
* refresh capacitors, 75 fF each: charged to vcmo - cmref in phi1, across the sense capacitors in phi2
xrefreshp platep footp cap_cmim w=7u l=7u
xrefreshn platen footn cap_cmim w=7u l=7u
* small gates: the capacitors are small and every node sits near mid-supply or cmref
xplatepn1 platep phi1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xplatepp1 platep phi1b vcmo avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xplatenn1 platen phi1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xplatenp1 platen phi1b vcmo avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfootpn1 footp phi1 cmref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfootpp1 footp phi1b cmref avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfootnn1 footn phi1 cmref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfootnp1 footn phi1b cmref avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xplatepn2 platep phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xplatepp2 platep phi2b outp avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xplatenn2 platen phi2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xplatenp2 platen phi2b outn avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfootpn2 footp phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfootpp2 footp phi2b cmfb avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xfootnn2 footn phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfootnp2 footn phi2b cmfb avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
