* hand-made extraction for tests/test_couplings.py
.subckt block phi1 phi2 v1p v1n c2tp c2tn c2bp c2bn v2p v2n o1p o1n vbias avdd vss
X0 p1eg phi1 avdd avdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 p1eg phi1 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 c2bp phi2 v1n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 c2bn phi2 v1p vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 c2tp c2bp cap_cmim l=12.86u w=12.86u
X5 c2tn c2bn cap_cmim l=12.86u w=12.86u
Cw0 p1eg c2tp 8.56e-16
Cw1 p1eg c2tn 4.6e-17
Cw2 c2bp c2tn 9e-16
Cw3 c2bn c2tp 8.8e-16
Cw4 phi1 v2p 1e-16
Cw5 phi1 v2n 1.2e-16
Cw6 phi2 o1p 3e-16
Cw7 vbias o1p 5e-15
Cw8 vbias o1n 1e-15
Cw9 v1p v1n 2e-15
.ends block
