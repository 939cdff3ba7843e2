okarange limamp supply power, range L, idle
.param rng=0
.include spice/lane.spice

* the amplifier's own vdd pin through a zero-volt source, the front end on a supply of its own
Vdd vdd 0 {vdd}
Vdd_la supply_la 0 {vdd}
Vpin_la supply_la vdd_la 0

* references from the front end's supply, so that the pin carries the amplifier's current alone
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

XLINK vdd 0 in rng_h pd ibias outp outn lane_link
XLA vdd_la 0 outp outn lap lan lap lan rng_h pd ibias_la limamp

.control
set num_threads=1
save i(vpin_la) v(vdd_la)

* idle transient
tran 20p 20n
meas tran ipin avg i(vpin_la) from=5n to=20n
meas tran vpin avg v(vdd_la) from=5n to=20n
let pmw = 1000*ipin*vpin
echo "p_mw = $&pmw"
.endc
.end
