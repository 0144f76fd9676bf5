* pair, extracted by Magic
.subckt pair D1 D2 G S VSS
X0 D1 G S VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.45u pre_layout=0
X1 S G D1 VSS sg13_hv_nmos ad=5p pd=7u as=6p ps=8u w=1u l=0.45u pre_layout=0
X2 D1 G S VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.45u pre_layout=0
X3 D1 G S VSS sg13_hv_nmos ad=1p pd=3u as=2p ps=4u
+ w=1u l=0.45u pre_layout=0
X4 D1 G S VSS sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.9u pre_layout=0
X5 D2 G S VSS sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.45u pre_layout=0
X6 D2 G xu_N1 VSS sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.45u pre_layout=0
X7 xu_N1 S VSS rppd l=2u w=1u
Cw0 D1 VSS 1.5e-15
Cw1 D2 G 2.25e-15
Cw2 S xu_N1 0.5e-15
Rfloat0 net_0_0 0 1e15
.ends pair
