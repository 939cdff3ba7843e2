* okarange-tia top level

* blocks and the wires between them
* The booster inputs (ins, inrs) and the offset loop's inputs (outpl, outnl) are ports here, so
* the open-loop benches break the loops on this same level.
.subckt tia_chain vdd vss in ins inr inrs rng_h pd ibias outp outn outpl outnl
XCORE vdd vss in ins inr inrs rng_h pd vbs vbl vo vr tia_core
XPOST vdd vss vo vr vbn rng_h pd outp outn poststage
XLOOP vdd vss outpl outnl vbl vbn pd in offset_loop
XBIAS vdd vss ibias pd vbn vbs vbl bias

* wire loads between blocks
* estimated routing, kept while the blocks are drawn apart
XCWVO vo vss cparasitic c=10f
XCWVR vr vss cparasitic c=5f
XCWIN in vss cparasitic c=5f
XCWVBN vbn vss cparasitic c=10f
XCWVBS vbs vss cparasitic c=5f
XCWVBL vbl vss cparasitic c=5f
XCWRNG rng_h vss cparasitic c=10f
XCWPD pd vss cparasitic c=10f
* routing from the post-stage to the next stage
XCWOP outp vss cparasitic c=6f
XCWON outn vss cparasitic c=6f
.ends tia_chain

* loops closed
.subckt tia_top vdd vss in rng_h pd ibias outp outn
XCHAIN vdd vss in in inr inr rng_h pd ibias outp outn outp outn tia_chain
.ends tia_top
