* Bias generator
.subckt bias vdd vss ibias pd vbn vbs vbl

* reference diode
* 5u/0.5u unit at 50 uA, VGS near 0.40 V and gm/Id near 10, so that mirrors keep VDS,sat under 0.2 V
XMB0 ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1

* vbl branch
* one fifth of the unit: 10 uA into the PMOS mirror
XMB1 nb1 ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* long PMOS pair, 1:1, for a quiet copy
XMB2 nb1 nb1 vbsrc vdd sg13_lv_pmos w=4u l=1u ng=1
XMB3 vbl nb1 vbsrc vdd sg13_lv_pmos w=4u l=1u ng=1
* power-down switch at the mirror's shared source, so the branch needs no inverter
* 4u/0.13u drops about 9 mV at 20 uA, the same for both sides of the mirror
XMBS vbsrc pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* vbl diode, long for matching of the small OTA tail and replica sinks
XMB4 vbl vbl vss vss sg13_lv_nmos w=2u l=2u ng=1

* vbn feed
* about 1 kohm, keeps the ibias pad capacitance apart from the mirror gates
XRVBN ibias vbn vss rppd w=0.5u l=2u b=0 m=1

* input sink gate filter
* about 0.8 MHz: keeps the bias diode's noise, mirrored 16 times, out of the signal band
XRF vbn vbs vss rhigh w=0.5u l=15u b=0 m=1
XCF vbs vss cap_cmim w=50u l=50u
.ends bias
