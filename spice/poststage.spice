* Differential post-stage
.subckt poststage vdd vss vo vr vbn rng_h pd outp outn

* reference filter
* 50 kohm and 2.2 pF put the pole near 1.5 MHz, so the replica and rhigh noise stay out of the band
XRR vr vrf vss rhigh w=0.5u l=37u b=0 m=1
* The capacitor returns to vret, not vss, so that vrf carries the supply ripple that vo carries.
XCR vrf vret cap_cmim w=38u l=38u
* vo follows vdd with a gain near 0.95 in range H and 0.985 in range L, so 1.5 % of the filter
* returns to vss in both ranges and XCSTEP adds 3 % in range H only.
XCRS vrf vss cap_cmim w=4.8u l=4.8u
* XCSTEP also lifts vrf by about 35 mV when the range changes from H to L, as vo rises.
XCSTEP vrf rngb cap_cmim w=6.8u l=6.8u

* range pin inverted
* minimum inverter, it drives only XCSTEP, the delay and two pass gates
XINVN rngb rng_h vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XINVP rngb rng_h vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* supply return
* About 25 ohm with 2.0 pF (range H) or 0.94 pF (range L) copies vo's supply pole,
* R_L (C_vo + C_in / (1 + g_m1 R_B)). The resistor stays low because vret is also the signal
* ground of the vrf side of the pair.
XRRET vdd vret vss rppd w=8u l=2.8u b=0 m=4
XCRA vret vss cap_cmim w=25u l=25u
* switched out in range L, where R_L halves; the wide switch adds a few ohm to 25 ohm
XCRB vret nret cap_cmim w=26.6u l=26.6u
XMRET nret rng_h vss vss sg13_lv_nmos w=160u l=0.13u ng=16

* filter bypass after a range change
* rngd and rngdb follow the range pin late, through about 150 kohm and 1 pF. In between, one pair
* of switches joins vr to vrf, so vrf steps with vo instead of through the filter. Both pairs are
* open in steady state, which keeps the filter's noise role.
XRDLY rngb rngdr vss rhigh w=0.5u l=50u b=0 m=1
XCDLY rngdr vss cap_cmim w=26u l=26u
* minimum inverters
XDLN1 rngdb rngdr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDLP1 rngdb rngdr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDLN2 rngd rngdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDLP2 rngd rngdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* PMOS pass devices, since vr and vrf sit near 1 V; a few kohm in series, small beside 50 kohm
XBYA1 vr rngdb bya vdd sg13_lv_pmos w=2u l=0.13u ng=1
XBYA2 bya rngb vrf vdd sg13_lv_pmos w=2u l=0.13u ng=1
XBYB1 vr rngd byb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XBYB2 byb rng_h vrf vdd sg13_lv_pmos w=2u l=0.13u ng=1

* input pair
* 48u at 0.75 mA a side gives gm/Id near 11 and keeps VGS under 0.73 V at the slow cold corner
XMPA outn vo tail vss sg13_lv_nmos w=48u l=0.13u ng=6
XMPB outp vrf tail vss sg13_lv_nmos w=48u l=0.13u ng=6

* loads
* R_D about 270 ohm for a differential gain near 2
XRDA vdd outn vss rppd w=3u l=2.8u b=0 m=1
XRDB vdd outp vss rppd w=3u l=2.8u b=0 m=1

* tail
* 30 bias units, 1.5 mA
XMT tailm vbn vss vss sg13_lv_nmos w=150u l=0.5u ng=30
* power-down switch in series with the tail, on in operation
* The tail keeps its gate on vbn in power-down. 80u/0.13u drops 27 mV (range H) to 41 mV (range L)
* at 1.5 mA and tt, and leaks about 0.26 uA off at ff, 85 C and 1.26 V.
XMTS tail pdb tailm vss sg13_lv_nmos w=80u l=0.13u ng=8

* power-down inverter
* minimum inverter, it drives only the tail switch
XPDN pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPDP pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends poststage
