.subckt gate y a b vdd vss
x2 y a b vdd vss lib_and2
.ends
