* three fingers of one device, the middle one drawn with drain and source swapped
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=6u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=5p pd=9u as=7p ps=11u w=3u l=6u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=3u l=6u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=6u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=3u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=9p pd=20u as=9p ps=20u w=6u l=3u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=9p pd=20u as=9p ps=20u w=6u l=3u pre_layout=0
X7 a b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X8 a b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X9 a b cap_cmim l=20u w=20u
C0 a vss 3.1f
Rfloat0 net_1 0 1e15
.ends pair
