* two-cell library for the flattening case
.subckt lib_and2 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN1 net2 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 net4 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP1 net4 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN2 X net4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 X net4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
