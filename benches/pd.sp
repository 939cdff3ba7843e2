okarange-tia power-down operating points, both ranges
.param rng=1 ipd=0
.include spice/tia_top.spice

* the IP's own vdd pin, through a zero-volt source
Vdd supply 0 {vdd}
Vpin supply vdd 0

* reference and photocurrent from a node of their own, so that the pin carries the IP's current alone
Vown own 0 {vdd}
Iref own ibias 50u
Ipd own in dc {ipd}

* range pin and power-down pin through 1 kohm, pd high
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
Vpd pdlevel 0 {vdd}
Rpd pdlevel pd 1k

Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 in rng_h pd ibias outp outn tia_top

.control
set num_threads=1

* range H then range L
foreach range 1 0
  alterparam rng=$range

* pin current and output difference with no light and with 250 uA of DC light
  foreach current 0 250e-6
    alterparam ipd=$current
    reset
    op
    let i_pin = 1e6*i(vpin)
    let out_diff = 1000*abs(v(outp) - v(outn))
    echo "range $range, photocurrent $current A"
    echo "i_vdd_ua = $&i_pin"
    echo "out_diff_mv = $&out_diff"
  end

* the input's level from no light to 500 uA, the peak of the largest input
  alterparam ipd=0
  reset
  dc Ipd 0 500u 25u
  let in_high = vecmax(v(in))
  let in_low = vecmin(v(in))
  let high_margin = 1000*(v(vdd)[0] + 0.1 - in_high)
  let low_margin = 1000*(in_low + 0.1)
  let rail_margin = high_margin
  if low_margin lt high_margin
    let rail_margin = low_margin
  end
  echo "in_high_v = $&in_high"
  echo "in_low_v = $&in_low"
  echo "rail_margin_mv = $&rail_margin"
end
.endc
.end
