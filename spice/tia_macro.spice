* tia_top as drawn

* The four blocks joined in metal, with the damped decoupling capacitors of the free area. The benches
* simulate tia_top from tia_top.spice instead, whose wire loads come from this macro's extraction.
.subckt tia_top vdd vss in rng_h pd ibias outp outn
XCORE vdd vss in in inr inr rng_h pd vbs vbl vo vr tia_core
XPOST vdd vss vo vr vbn rng_h pd outp outn poststage
XLOOP vdd vss outp outn vbl vbn pd in offset_loop
XBIAS vdd vss ibias pd vbn vbs vbl bias
* decoupling, three plates of 62 x 27.5 um that fill the free area under the loop, 7.7 pF in all
XCDEC1 vdd dmp cap_cmim w=62u l=27.5u
XCDEC2 vdd dmp cap_cmim w=62u l=27.5u
XCDEC3 vdd dmp cap_cmim w=62u l=27.5u
* about 33 ohm in series, which damps the plates' ring with a 1 nH bond wire
XRDMP dmp vss vss rsil w=2u l=8.2u b=0 m=1
.ends tia_top
