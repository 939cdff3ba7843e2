* Extracted core with a transistor line cut short
.subckt tia_core vdd vss in ins vo
X0 vo g5 in vss sg13_lv_nmos w=25u l=0.2u ng=2
X1 in g5 sg13_lv_nmos w=25u l=0.2u ng=2
.ends
