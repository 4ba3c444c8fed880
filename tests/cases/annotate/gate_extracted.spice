* gate, extracted by Magic
.subckt gate y a b vdd vss
X0 x2_net4 a x2_net2 vss sg13_lv_nmos w=0.64u l=0.13u
Cw0 x2_net4 vss 0.3f
Cw1 X2_NET2 a 0.1f
Cw2 y vdd 0.2f
.ends
