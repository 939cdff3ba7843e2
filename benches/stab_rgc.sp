okarange-tia booster loop stability, main and replica, both ranges
.param rng=1 ipd=50u
.include benches/fixture_open.inc

.control
set num_threads=1
save v(in) v(ins) v(inr) v(inrs)

* range H then range L
foreach range 1 0
  alterparam rng=$range
  reset
  op

* main loop opened at ins
  alter @vbrk[acmag] = 1
  alter @vbrkr[acmag] = 0
  ac dec 40 1meg 100g
  let gain = -v(in)/v(ins)
  let gmag = abs(gain)
  let gphase = 180/pi*cph(gain)
  let gmax = vecmax(gmag)
  if gmax gt 1
    meas ac fcross when gmag=1 fall=last
    meas ac phcross find gphase at=$&fcross
    let pm = 180 + phcross
* a loop that is positive at low frequency has no margin
    let lowgain = real(gain[0])
    if lowgain lt 0
      echo "loop gain is negative at low frequency: positive feedback"
      let pm = pm - 360
    end
  else
    echo "no unity crossing: the loop has lost its gain"
    let fcross = 0
    let pm = -180
  end
  echo "range $range main loop: crossing $&fcross Hz"
  echo "pm_deg = $&pm"

* replica loop opened at inrs
  alter @vbrk[acmag] = 0
  alter @vbrkr[acmag] = 1
  ac dec 40 1meg 100g
  let gain = -v(inr)/v(inrs)
  let gmag = abs(gain)
  let gphase = 180/pi*cph(gain)
  let gmax = vecmax(gmag)
  if gmax gt 1
    meas ac fcross when gmag=1 fall=last
    meas ac phcross find gphase at=$&fcross
    let pm = 180 + phcross
* a loop that is positive at low frequency has no margin
    let lowgain = real(gain[0])
    if lowgain lt 0
      echo "loop gain is negative at low frequency: positive feedback"
      let pm = pm - 360
    end
  else
    echo "no unity crossing: the loop has lost its gain"
    let fcross = 0
    let pm = -180
  end
  echo "range $range replica loop: crossing $&fcross Hz"
  echo "pm_deg = $&pm"
end
.endc
.end
