okarange-tia start-up from a supply ramp, both ranges
.param rng=1
.include spice/tia_top.spice

* supply and reference ramp together over 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd ibias pwl(0 0 1u 50u)
* range pin follows the supply
Vrng rng 0 pwl(0 0 1u {rng*vdd})
Rrng rng rng_h 1k
Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 in rng_h ibias outp outn tia_top

.control
set num_threads=1
save v(outp) v(outn)

* range H then range L
foreach range 1 0
  alterparam rng=$range
  reset
  echo "range $range"
  tran 5n 30u 0 20n uic

* last time any of outp, outn or outp - outn is 15 mV from its end value
  let final_p = v(outp)[length(v(outp))-1]
  let final_n = v(outn)[length(v(outn))-1]
  let vdiff = v(outp) - v(outn)
  let final_d = vdiff[length(vdiff)-1]
  let error_p = abs(v(outp) - final_p)
  let error_n = abs(v(outn) - final_n)
  let error_d = abs(vdiff - final_d) + (time lt 1e-6)
  let error_pn = (error_p + error_n + abs(error_p - error_n))/2
  let error_all = (error_pn + error_d + abs(error_pn - error_d))/2
  meas tran tsettle when error_all=0.015 cross=last
  let settle = tsettle*1e6
  echo "settle_us = $&settle"
end
.endc
.end
