* Testbench around the lane
.include spice/lane.spice

* supply and both references
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Iref_la vdd ibias_la 50u

* range pin through 1 kohm
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the lane runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* photodiode capacitance and slicer loads
Cpd in 0 250f
Cloadp lap 0 50f
Cloadn lan 0 50f

XDUT vdd 0 in rng_h pd ibias ibias_la lap lan lane
