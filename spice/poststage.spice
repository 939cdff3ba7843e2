* Differential post-stage
.subckt poststage vdd vss vo vr vbn outp outn

* reference filter
* 50 kohm and 2.2 pF put the pole near 1.5 MHz, so the replica and rhigh noise stay out of the band
XRR vr vrf vss rhigh w=0.5u l=37u b=0 m=1
XCR vrf vss cap_cmim w=38u l=38u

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
XMT tail vbn vss vss sg13_lv_nmos w=150u l=0.5u ng=30

* wire loads
* estimated routing to the next stage
XCWOP outp vss cparasitic c=6f
XCWON outn vss cparasitic c=6f
.ends poststage
