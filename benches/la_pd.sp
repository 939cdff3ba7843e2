okarange limamp power-down current, both ranges
.param rng=1 ipd=0
.include spice/lane.spice

* the amplifier's own vdd pin through a zero-volt source, the front end on a supply of its own
Vdd vdd 0 {vdd}
Vdd_la supply_la 0 {vdd}
Vpin_la supply_la vdd_la 0

* references and photocurrent from a node of their own
Vown own 0 {vdd}
Iref own ibias 50u
Iref_la own ibias_la 50u
Ipd own in dc {ipd}

* range pin and power-down pin through 1 kohm, pd high
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
Vpd pdlevel 0 {vdd}
Rpd pdlevel pd 1k

Cpd in 0 250f
Cloadp lap 0 50f
Cloadn lan 0 50f
XLINK vdd 0 in rng_h pd ibias outp outn lane_link
XLA vdd_la 0 outp outn lap lan lap lan rng_h pd ibias_la limamp

.control
set num_threads=1

* range H then range L, no light and 250 uA of DC light
foreach range 1 0
  alterparam rng=$range
  foreach current 0 250e-6
    alterparam ipd=$current
    reset
    op
    let i_pin = 1e6*i(vpin_la)
    let out_diff = 1000*abs(v(lap) - v(lan))
    echo "range $range, photocurrent $current A"
    echo "i_vdd_ua = $&i_pin"
    echo "out_diff_mv = $&out_diff"
  end
end
.endc
.end
