* Bias generator
.subckt bias vdd vss ibias pd vbn vbs vbl

* reference diode
* 5u/0.5u unit at 50 uA, VGS near 0.40 V and gm/Id near 10, so that mirrors keep VDS,sat under 0.2 V
XMB0 ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1

* vbl branch sink
* A fifth of the reference from its own 5u/0.5u finger: four units in series under three in
* parallel, about 4.3 unit lengths, because a series stack in this kit carries about a tenth less
* than its length ratio. The lower units sit in triode with a few tens of mV across them, so the
* stack's current barely follows nb1, which sits up to 0.3 V above the reference's drain.
XMB1 nb1 ibias stack4 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=3
XMB1D stack4 ibias stack3 vss sg13_lv_nmos w=5u l=0.5u ng=1
XMB1C stack3 ibias stack2 vss sg13_lv_nmos w=5u l=0.5u ng=1
XMB1B stack2 ibias stack1 vss sg13_lv_nmos w=5u l=0.5u ng=1
XMB1A stack1 ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1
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
