okarange lane start-up from a supply ramp, both ranges
.param rng=1
.include spice/lane.spice

* supply and both references ramp together over 1 us
* The dc values give the operating point that the ramp must settle to.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Iref vdd ibias dc 50u pwl(0 0 1u 50u)
Iref_la vdd ibias_la dc 50u pwl(0 0 1u 50u)
* range pin follows the supply
Vrng rng 0 dc {rng*vdd} pwl(0 0 1u {rng*vdd})
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the lane runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k
Cpd in 0 250f
Cloadp lap 0 50f
Cloadn lan 0 50f
XDUT vdd 0 in rng_h pd ibias ibias_la lap lan lane

.control
set num_threads=1
save v(lap) v(lan)

* range H then range L
foreach range 1 0
  alterparam rng=$range
  reset
  echo "range $range"

* settled outputs from the operating point at the full supply
  op
  let final_p = v(lap)
  let final_n = v(lan)
  let final_d = v(lap) - v(lan)
  set opplot = $curplot
  tran 5n 40u 0 20n uic

* last time any of lap, lan or lap - lan is 15 mV from its settled value
  let vdiff = v(lap) - v(lan)
  let error_p = abs(v(lap) - {$opplot}.final_p)
  let error_n = abs(v(lan) - {$opplot}.final_n)
  let error_d = abs(vdiff - {$opplot}.final_d) + (time lt 1e-6)
  let error_pn = (error_p + error_n + abs(error_p - error_n))/2
  let error_all = (error_pn + error_d + abs(error_pn - error_d))/2
  let error_end = error_all[length(error_all)-1]
  if error_end gt 0.015
* still outside at the end of the run, so the run length is printed as a lower bound
    echo "not settled within 40 us: $&error_end V from the operating point at the end"
    let settle = 40
  else
    meas tran tsettle when error_all=0.015 cross=last
    let settle = tsettle*1e6
  end
  echo "settle_us = $&settle"
end
.endc
.end
