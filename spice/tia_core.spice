* Regulated-cascode input stage with replica
.subckt tia_core vdd vss in ins inr inrs rng_h vbs vbl vo vr

* main common-gate device M5
* L = 0.2u sits below the short-channel threshold rise, so 80u carries 1.1 mA at VGS5 near 0.5 V
* with less junction and overlap load than L = 0.13u needs
* Narrower than 100u: Cgs5 bridges in to g5, and 80u gave range L 5 % more bandwidth.
XM5 vo g5 in vss sg13_lv_nmos w=80u l=0.2u ng=8

* main booster M1 and R_B
* 72u/0.2u carries about 0.46 mA at gm/Id near 15; the width keeps VGS1 low for the drop across R_B
XM1 g5 ins vss vss sg13_lv_nmos w=72u l=0.2u ng=4
* about 670 ohm, a 0.31 V drop and g_m1 R_B near 4 at tt, still 0.14 V at the slow cold corner
* Lower than the first 790 ohm to lift the pole on g5.
XRB vdd g5 vss rppd w=4u l=10.1u b=0 m=1

* main input sink M_S
* 20 units of the 5u/0.5u bias unit, 1.0 mA at gm/Id near 10 for low noise and VDS,sat under 0.2 V
* Drawn as 16 fingers of 6.25u.
XMS in vbs vss vss sg13_lv_nmos w=100u l=0.5u ng=16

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
XRBR vdd g5r vss rppd w=1u l=10.1u b=0 m=1
XMSR inr vbs vss vss sg13_lv_nmos w=25u l=0.5u ng=4
XRLHR vdd vr vss rppd w=1u l=2.8u b=0 m=1
XRLLR nswr vr vss rppd w=1u l=2.8u b=0 m=1
XMSWR nswr rng_h vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
* replica's share of I_C0, three vbl units (30 uA), so that vr equals vo when the loop supplies I_C0
XMC0R inr vbl vss vss sg13_lv_nmos w=6u l=2u ng=3

.ends tia_core
