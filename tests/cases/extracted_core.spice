* Parser case written in the form of Magic's extracted netlist

.subckt tia_core vdd vss in ins inr inrs rng_h pd vbs vbl vo vr
X0 vo g5 in vss sg13_lv_nmos ad=4.75p pd=25.76u as=8.5p ps=51.36u w=25u l=0.2u ng=2
X1 in g5 vo vss sg13_lv_nmos w=25u l=0.2u ng=2
X2 vo g5 in vss sg13_lv_nmos w=25u l=0.2u ng=2 pre_layout=0
X3 in g5 vo vss
+ sg13_lv_nmos w=25u l=0.2u ng=2
X4 g5 ins vss vss sg13_lv_nmos w=12u l=0.2u ng=1
X5 vss ins g5 vss sg13_lv_nmos w=12u l=0.2u ng=1
X6 g5 ins vss vss sg13_lv_nmos w=12u l=0.2u ng=1
X7 g5 ins vss vss sg13_lv_nmos w=12u l=0.2u ng=1
X8 in vbs vss vss sg13_lv_nmos w=20u l=0.5u ng=4
X9 vss vbs in vss sg13_lv_nmos w=20u l=0.5u ng=4
X10 in vbs vss vss sg13_lv_nmos w=20u l=0.5u ng=4
X11 in vbs vss vss sg13_lv_nmos w=20u l=0.5u ng=4
X12 rbs g5 vss rppd w=1u l=11.9u b=0 m=1
X13 rbs g5 vss rppd w=1u l=11.9u b=0 m=1
X14 rbs g5 vss rppd w=1u l=11.9u b=0 m=1
X15 rbs g5 vss rppd w=1u l=11.9u b=0 m=1
X16 vdd vo vss rppd w=1u l=2.8u b=0 m=1
X17 vdd vo vss rppd w=1u l=2.8u b=0 m=1
X18 vdd vo vss rppd w=1u l=2.8u b=0 m=1
X19 vdd vo vss rppd w=1u l=2.8u b=0 m=1
X20 nsw vo vss rppd w=1u l=2.8u b=0 m=1
X21 nsw vo vss rppd w=1u l=2.8u b=0 m=1
X22 nsw vo vss rppd w=1u l=2.8u b=0 m=1
X23 nsw vo vss rppd w=1u l=2.8u b=0 m=1
X24 nsw rng_h vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
X25 vdd rng_h nsw vdd sg13_lv_pmos w=30u l=0.13u ng=3
X26 nsw rng_h vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
X27 nsw rng_h vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
X28 vr g5r inr vss sg13_lv_nmos w=25u l=0.2u ng=2
X29 g5r inrs vss vss sg13_lv_nmos w=12u l=0.2u ng=1
X30 rbsr g5r vss rppd w=1u l=11.9u b=0 m=1
X31 inr vbs vss vss sg13_lv_nmos w=20u l=0.5u ng=4
X32 vdd vr vss rppd w=1u l=2.8u b=0 m=1
X33 nswr vr vss rppd w=1u l=2.8u b=0 m=1
X34 nswr rng_h vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
X35 inr vbl vss vss sg13_lv_nmos w=6u l=2u ng=3
X36 vss vss vss vss sg13_lv_nmos w=25u l=0.2u ng=2
X37 rbs pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2
X38 vdd pd rbs vdd sg13_lv_pmos w=16u l=0.2u ng=2
X39 rbs pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2
X40 rbs pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2
X41 rbsr pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2
X42 g5 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X43 g5 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X44 vss pd g5 vss sg13_lv_nmos w=1u l=0.13u ng=1
X45 g5 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X46 g5r pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Rfloat0 nfl 0 1e15
C0 in vss 12.4f
C1 g5 vss 3.1f
C2 in g5 0.85f
C3 ins vss 2.0f
C4 vo vss 9.9f
C5 g5 vdd 1.5f
C6 in ins 0.7f
C7 vr vss 4.2f
C8 inr vss 3.6e-15
Cw9 in vo 4e-16
C10 g5 vss 0.2f $ **FLOATING
C11 nfl vss 0.3f
.ends
