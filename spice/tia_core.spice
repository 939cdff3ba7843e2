* Regulated-cascode input stage with replica
.subckt tia_core vdd vss in ins inr inrs rng_h pd vbs vbl vo vr

* main common-gate device M5
* L = 0.2u sits below the short-channel threshold rise, so 80u carries 1.1 mA at VGS5 near 0.5 V
* with less junction and overlap load than L = 0.13u needs
* Narrower than 100u: Cgs5 bridges in to g5, and 80u gave range L 5 % more bandwidth.
XM5 vo g5 in vss sg13_lv_nmos w=80u l=0.2u ng=8

* main booster M1 and R_B
* 72u/0.2u carries about 0.46 mA at gm/Id near 15; the width keeps VGS1 low for the drop across R_B
XM1 g5 ins vss vss sg13_lv_nmos w=72u l=0.2u ng=4
* about 570 ohm, with its power-down switch about 620 ohm: a 0.31 V drop and g_m1 R_B near 3.8 at
* tt, still 0.13 V at the slow cold corner. Lower than the first 790 ohm to lift the pole on g5;
* shortened from 10.1u when the switch came, which with the pull-downs and their wiring cost range L
* 1.6 % of bandwidth at ss_hot, and 8.6u gave it back.
XRB rbs g5 vss rppd w=4u l=8.6u b=0 m=1

* main input sink M_S
* 20 units of the 5u/0.5u bias unit, 1.0 mA at gm/Id near 10 for low noise and VDS,sat under 0.2 V
* Drawn as 16 fingers of 6.25u.
XMS in vbs vss vss sg13_lv_nmos w=100u l=0.5u ng=16

* main power-down switches
* pd opens R_B at its vdd end and holds g5 at vss, so in rests near vss, M1 and M5 stay off and
* the light flows to vss through M_S, which stays biased.
* four units of 16u/0.2u, about 50 ohm in series with R_B at tt
* L = 0.2u leaks a quarter of what L = 0.13u does at ff, 85 C and 1.26 V, for 1.5 times the width.
XPRB rbs pd vdd vdd sg13_lv_pmos w=64u l=0.2u ng=4
* holds g5 against leakage only, so four small units of 1u; their drains add about 4 fF to g5
XPG5 g5 pd vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* main loads
* R_LH about 200 ohm sets range H
XRLH vdd vo vss rppd w=4u l=2.8u b=0 m=1
* R_LL matches R_LH, so range L halves the load
XRLL nsw vo vss rppd w=4u l=2.8u b=0 m=1
* switch on when rng_h is low, about 22 ohm
* It sits at the vdd end, so its drain capacitance stays off vo.
XMSW nsw rng_h vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12

* replica, a quarter of the main stage
* Each device is a quarter of its main one, and each resistor is one unit of four times the main value.
XM5R vr g5r inr vss sg13_lv_nmos w=20u l=0.2u ng=2
XM1R g5r inrs vss vss sg13_lv_nmos w=18u l=0.2u ng=1
XRBR rbsr g5r vss rppd w=1u l=8.6u b=0 m=1
XPRBR rbsr pd vdd vdd sg13_lv_pmos w=16u l=0.2u ng=1
XPG5R g5r pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMSR inr vbs vss vss sg13_lv_nmos w=25u l=0.5u ng=4
XRLHR vdd vr vss rppd w=1u l=2.8u b=0 m=1
XRLLR nswr vr vss rppd w=1u l=2.8u b=0 m=1
XMSWR nswr rng_h vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
* replica's share of I_C0, three vbl units (30 uA), so that vr equals vo when the loop supplies I_C0
XMC0R inr vbl vss vss sg13_lv_nmos w=6u l=2u ng=3

.ends tia_core
