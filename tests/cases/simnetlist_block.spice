* hand-made extraction for tests/test_simnetlist.py
.subckt block phi1 wgp wgn o1p o1n vbias avdd vss
X0 p1gb phi1 avdd avdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 p1gb phi1 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 o1p wgp tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X3 tail wgp o1p tail sg13_lv_pmos ad=3p pd=12u as=0.5p ps=2u w=5u l=1u pre_layout=0
X4 o1n wgn tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X5 tail wgn o1n tail sg13_lv_pmos ad=1.5p pd=6u as=1.5p ps=6u w=5u l=1u pre_layout=0
X6 tail vbias avdd avdd sg13_lv_pmos ad=2p pd=9u as=2p ps=9u w=10u l=2u pre_layout=0
X7 vss vss cap_cmim l=12.86u w=12.86u
X8 o1p o1n cap_cmim l=12.86u w=12.86u
Cw0 phi1 o1p 1e-16
Cw1 p1gb wgn 1e-16
Cw2 o1p o1n 1e-16
Cw3 vbias tail 1e-16
Cw4 vbias o1p 2e-15
Cw5 tail vss 8e-15
.ends block
