okarange limamp input capacitance, both ranges
.param rng=1 vcm=1.0

* supply, reference, range and power-down pins
Vdd vdd 0 {vdd}
Iref_la vdd ibias_la 50u
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* differential drive at the front end's output common mode, through the input wire
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
XCW_inp_vss inp 0 cparasitic c=5f
XCW_inn_vss inn 0 cparasitic c=5f

* slicer loads
Cloadp lap 0 50f
Cloadn lan 0 50f

XDUT vdd 0 inp inn lap lan lap lan rng_h pd ibias_la limamp

.control
set num_threads=1
save i(vinp) i(vinn)

foreach range 1 0
  alterparam rng=$range
  reset
  op
  ac lin 1 1G 1G

* capacitance a side from the current that the inp source delivers
  let yin = -i(vinp)/0.5
  let cff = 1e15*imag(yin)/(2*pi*1e9)
  echo "range $range"
  echo "cin_ff = $&cff"
end
.endc
.end
