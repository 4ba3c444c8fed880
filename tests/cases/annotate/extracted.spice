* chain, extracted by Magic
.subckt chain a b g vss
X0 net_7_1 b vss rhigh l=24u w=0.5u
X1 a net_3_1 vss rhigh l=24u w=0.5u
X2 net_3_1 net_7_1 vss rhigh l=24u w=0.5u
X3 vss vss vss rhigh l=24u w=0.5u
X4 b g vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
Cw0 a vss 2f
Cw1 net_3_1 vss 1.5e-15
Cw2 net_7_1 g 0.25f
Cw3 b net_9_9 4e-15
.ends
