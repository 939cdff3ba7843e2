* Testbench around the amplifier alone

* supply and reference
Vdd vdd 0 {vdd}
Iref_la vdd ibias_la 50u

* range pin through 1 kohm
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the amplifier runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* differential source at the front end's output common mode, 300 ohm of rppd a side
Vsrcp srcp 0 dc {vcm} ac 0.5
Vsrcn srcn 0 dc {vcm} ac 0.5 180
XRSP srcp inp 0 rppd w=1u l=0.895u b=0 m=1
XRSN srcn inn 0 rppd w=1u l=0.895u b=0 m=1

* input wire, as on the lane's link, and slicer loads
XCW_inp inp 0 cparasitic c=5f
XCW_inn inn 0 cparasitic c=5f
Cloadp lap 0 50f
Cloadn lan 0 50f

XDUT vdd 0 inp inn lap lan lap lan rng_h pd ibias_la limamp
