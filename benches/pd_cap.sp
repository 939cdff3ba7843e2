okarange-tia bandwidth and peaking against photodiode capacitance, both ranges
.param rng=1 cpd=250f
.include spice/tia_top.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 50u

* range pin through 1 kohm
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the IP runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* photodiode at 50 uA, its capacitance swept
Ipd vdd in dc 50u ac 1
Cpd in 0 {cpd}
Cloadp outp 0 50f
Cloadn outn 0 50f

XDUT vdd 0 in rng_h pd ibias outp outn tia_top

.control
set num_threads=1
save v(outp) v(outn)

foreach range 1 0
  if $range eq 1
    set rname = h
  else
    set rname = l
  end
  foreach capff 150 200 250 300 350 400
    alterparam rng=$range
    let cval = $capff*1e-15
    alterparam cpd = $&cval
    reset
    op
    ac dec 40 1meg 20g

* bandwidth and peaking over the 100 MHz transimpedance
    let ztmag = abs(v(outp) - v(outn))
    meas ac zmid find ztmag at=100e6
    let edge = zmid/sqrt(2)
    if ztmag[length(ztmag)-1] lt edge
      meas ac bw when ztmag=edge fall=last
      let bwghz = bw/1e9
    else
      echo "still above -3 dB at 20 GHz"
      let bwghz = 20
    end
    meas ac zpeak max ztmag from=1e6 to=20e9
    let peakdb = 20*log10(zpeak/zmid)
    echo "bw_{$rname}_{$capff}ff_ghz = $&bwghz"
    echo "peaking_{$rname}_{$capff}ff_db = $&peakdb"
  end
end
.endc
.end
