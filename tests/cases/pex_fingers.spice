* three fingers of one device, one drawn the other way round, a fourth on gate h
.subckt cell a b g h vss
X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=5u l=0.13u pre_layout=0
X3 b g a vss sg13_lv_nmos ad=3p pd=4u as=4p ps=5u w=5u l=0.13u pre_layout=0
X4 a h b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=5u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=9n ps=3m w=5u l=0.13u pre_layout=0
X6 vss vss vss rppd l=5u w=0.5u b=0
X7 a b vss rppd l=5u w=0.5u b=0
X8 a vss cap_cmim l=5u w=5u
Cw0 a vss 1.5e-15
Cw1 vss a 2f
Cw2 b g 2e-17
Cw3 vss vss 1e-15
.ends cell
