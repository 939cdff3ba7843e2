* Testbench with the amplifier's offset loop opened for AC
.include spice/lane.spice

* supply, references, range pin
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Iref_la vdd ibias_la 50u
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the lane runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* photodiode and slicer loads
Ipd vdd in dc {ipd} ac 0
Cpd in 0 250f
Cloadp lap 0 50f
Cloadn lan 0 50f

* the lane with a probe source at each of the amplifier's loop inputs
XDUT vdd 0 in rng_h pd ibias ibias_la lap lan lapl lanl lane_chain
Vbrkp lapl lap dc 0 ac 0
Vbrkn lanl lan dc 0 ac 0
