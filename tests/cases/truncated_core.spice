* Extracted core that stops before its end
.subckt tia_core vdd vss in ins vo
X0 vo g5 in vss sg13_lv_nmos w=25u l=0.2u ng=2
C0 in vss 12.4f
