* okarange-tia top level
.subckt tia_top vdd vss in rng_h ibias outp outn
XCORE vdd vss in in inr inr rng_h vbn vbl vo vr tia_core
XPOST vdd vss vo vr vbn outp outn poststage
XLOOP vdd vss outp outn vbl in offset_loop
XBIAS vdd vss ibias vbn vbl bias

* wire loads between blocks
* estimated routing, kept when the core is drawn
XCWVO vo vss cparasitic c=10f
XCWVR vr vss cparasitic c=5f
XCWIN in vss cparasitic c=5f
XCWVBN vbn vss cparasitic c=10f
XCWVBL vbl vss cparasitic c=5f
.ends tia_top
