* okarange-tia top level

* blocks and the wires between them
* The booster inputs (ins, inrs) and the offset loop's inputs (outpl, outnl) are ports here, so
* the open-loop benches break the loops on this same level.
.subckt tia_chain vdd vss in ins inr inrs rng_h pd ibias outp outn outpl outnl
XCORE vdd vss in ins inr inrs rng_h pd vbs vbl vo vr tia_core
XPOST vdd vss vo vr vbn rng_h pd outp outn poststage
XLOOP vdd vss outpl outnl vbl vbn pd in offset_loop
XBIAS vdd vss ibias pd vbn vbs vbl bias

* decoupling in the macro's free area, 7.7 pF in all
* Undamped, it rang with a 1 nH bond wire near 1.8 GHz (the supply's gain to the output rose to
* +0.1 dB, ff_cold). 33 ohm in series (rsil, 7 ohm/sq: 8.2/2 squares and 4.5 ohm of heads) gave the
* least gain above 100 MHz in a sweep of 0 to 100 ohm; 22 to 50 ohm were within 0.3 dB of it.
XCDEC1 vdd dmp cap_cmim w=62u l=27.5u
XCDEC2 vdd dmp cap_cmim w=62u l=27.5u
XCDEC3 vdd dmp cap_cmim w=62u l=27.5u
XRDMP dmp vss vss rsil w=2u l=8.2u b=0 m=1

* wiring between the blocks, from the drawn macro
.include tia_wires.spice
.ends tia_chain

* loops closed
.subckt tia_top vdd vss in rng_h pd ibias outp outn
XCHAIN vdd vss in in inr inr rng_h pd ibias outp outn outp outn tia_chain
.ends tia_top
