okarange limamp offset loop stability and the lane's low corner
.param rng=1 ipd=0
.include benches/lane_fixture_open.inc

.control
set num_threads=1
save v(lap) v(lan) v(lapl) v(lanl)

* range H and L, photocurrent 0 and 250 uA
foreach range 1 0
  foreach current 0 250u
    alterparam rng=$range
    alterparam ipd=$current
    reset
    op

* loop gain, opened differentially at the amplifier's loop inputs
    alter @ipd[acmag] = 0
    alter @vbrkp[acmag] = 0.5
    alter @vbrkn[acmag] = 0.5
    alter @vbrkn[acphase] = 180
    ac dec 40 100 1g
    let gain = -(v(lap) - v(lan))/(v(lapl) - v(lanl))
    let gmag = abs(gain)
    let gphase = 180/pi*cph(gain)
    let gmax = vecmax(gmag)
    let gend = gmag[length(gmag)-1]
    if gmax le 1
      echo "no unity crossing: the loop has lost its gain"
      let fcross = 0
      let pm = -180
    else
      if gend ge 1
        echo "loop gain still at or above unity at 1 GHz: no crossing inside the sweep"
        let fcross = 1e9
        let pm = -180
      else
        meas ac fcross when gmag=1 fall=last
        meas ac phcross find gphase at=$&fcross
        let pm = 180 + phcross
* a loop that is positive at low frequency has no margin
        let lowgain = real(gain[0])
        if lowgain lt 0
          echo "loop gain is negative at low frequency: positive feedback"
          let pm = pm - 360
        end
      end
    end
    echo "range $range, $current: crossing $&fcross Hz"
    echo "pm_deg = $&pm"

* closed-loop low corner of the lane's transimpedance at lap - lan
    alter @ipd[acmag] = 1
    alter @vbrkp[acmag] = 0
    alter @vbrkn[acmag] = 0
    ac dec 40 100 1g
    let ztmag = abs(v(lap) - v(lan))
    meas ac zmid find ztmag at=100e6
    let edge = zmid/sqrt(2)
    if ztmag[0] lt edge
      meas ac flow when ztmag=edge rise=1
      let fmhz = flow/1e6
    else
      echo "no low corner above 100 Hz: the loops do not remove DC"
      let fmhz = 1e-4
    end
    echo "corner_mhz = $&fmhz"
  end
end
.endc
.end
