* pair, extracted by Magic
.subckt pair inp inn out vdd vss
X0 tail inp d1 vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X1 d1 inp tail vss sg13_hv_nmos ad=3p pd=7u as=4p ps=8u w=5u l=0.45u pre_layout=0
X2 tail inn out vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u pre_layout=0
X3 out inn tail vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=9p pd=50u as=9p ps=50u w=5u l=0.45u pre_layout=0
X5 tail tail tail vss sg13_hv_nmos ad=2p pd=9u as=0 ps=0 w=5u l=0.45u pre_layout=0
X6 tail tail tail vss sg13_hv_nmos ad=2p pd=9u as=5p ps=20u w=5u l=0.45u pre_layout=0
X7 d1 d1 vdd vdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X8 out out vss rppd l=1u w=2u b=0
Cw0 d1 vss 1.5e-15
Cw1 out tail 2.5e-16
Rfloat0 net_1_2 0 1e15
.ends pair
