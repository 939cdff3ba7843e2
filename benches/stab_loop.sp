okarange-tia DC-offset loop stability and low corner
.param rng=1 ipd=0
.include benches/fixture_open.inc

.control
set num_threads=1
save v(outp) v(outn) v(outpl) v(outnl)

* range H and L, photocurrent 0 and 250 uA
foreach range 1 0
  foreach current 0 250u
    alterparam rng=$range
    alterparam ipd=$current
    reset
    op

* loop gain, opened differentially at the loop inputs
    alter @ipd[acmag] = 0
    alter @vbrkp[acmag] = 0.5
    alter @vbrkn[acmag] = 0.5
    alter @vbrkn[acphase] = 180
    ac dec 40 100 1g
    let gain = -(v(outp) - v(outn))/(v(outpl) - v(outnl))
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
    echo "range $range, $current: crossing $&fcross Hz"
    echo "pm_deg = $&pm"

* closed-loop low corner of the transimpedance
    alter @ipd[acmag] = 1
    alter @vbrkp[acmag] = 0
    alter @vbrkn[acmag] = 0
    ac dec 40 100 1g
    let ztmag = abs(v(outp) - v(outn))
    meas ac zmid find ztmag at=100e6
    let edge = zmid/sqrt(2)
    if ztmag[0] lt edge
      meas ac flow when ztmag=edge rise=1
      let fmhz = flow/1e6
    else
      echo "no low corner above 100 Hz: the loop does not remove DC"
      let fmhz = 1e-4
    end
    echo "corner_mhz = $&fmhz"
  end
end
.endc
.end
