* okarange lane

.include tia_top.spice

* front end and the link to the amplifier
* 5 fF a side on the link is an estimate until the lane is drawn.
.subckt lane_link vdd vss in rng_h pd ibias outp outn
XTIA vdd vss in rng_h pd ibias outp outn tia_top
XCW_outp_vss outp vss cparasitic c=5f
XCW_outn_vss outn vss cparasitic c=5f
.ends lane_link

* the link and the amplifier
* The amplifier's loop inputs (lapl, lanl) are ports here, so the open-loop benches break the loop
* on this same level.
.subckt lane_chain vdd vss in rng_h pd ibias ibias_la lap lan lapl lanl
XLINK vdd vss in rng_h pd ibias outp outn lane_link
XLA vdd vss outp outn lap lan lapl lanl rng_h pd ibias_la limamp
.ends lane_chain

* loops closed
.subckt lane vdd vss in rng_h pd ibias ibias_la lap lan
XCHAIN vdd vss in rng_h pd ibias ibias_la lap lan lap lan lane_chain
.ends lane
