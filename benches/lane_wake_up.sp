okarange lane wake-up from power-down, both ranges, 0 and 250 uA
.param rng=1 ipd=0
.include spice/lane.spice

Vdd vdd 0 {vdd}

* references and photocurrent from a node of their own, as in the power-down bench
Vown own 0 {vdd}
Iref own ibias 50u
Iref_la own ibias_la 50u
Ipd own in dc {ipd}

* range pin through 1 kohm
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k

* pd falls at 1 us through 1 kohm
* The dc value gives the operating point that the output must settle to; the transient starts
* from the operating point with pd high.
Vpd pdlevel 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Rpd pdlevel pd 1k

Cpd in 0 250f
Cloadp lap 0 50f
Cloadn lan 0 50f
XDUT vdd 0 in rng_h pd ibias ibias_la lap lan lane

.control
set num_threads=1
save v(lap) v(lan)

foreach range 1 0
  foreach current 0 250e-6
    alterparam rng=$range
    alterparam ipd=$current
    reset
    echo "range $range, photocurrent $current A"

* settled output from the operating point with pd low
    op
    let final_p = v(lap)
    let final_n = v(lan)
    let final_d = v(lap) - v(lan)
    set opplot = $curplot
    tran 5n 31u 0 20n

* last time any of lap, lan or lap - lan is 15 mV from its settled value, counted from pd
* falling; the common mode counts too, as the slicer takes it
    let error_p = abs(v(lap) - {$opplot}.final_p)
    let error_n = abs(v(lan) - {$opplot}.final_n)
    let error_d = abs(v(lap) - v(lan) - {$opplot}.final_d) + (time lt 1e-6)
    let error_pn = (error_p + error_n + abs(error_p - error_n))/2
    let error_all = (error_pn + error_d + abs(error_pn - error_d))/2
    let error_end = error_all[length(error_all)-1]
    if error_end gt 0.015
* still outside at the end of the run, so the run length is printed as a lower bound
      echo "not settled within 30 us: $&error_end V from the operating point at the end"
      let settle = 30
    else
      meas tran twake when error_all=0.015 cross=last
      let settle = (twake - 1e-6)*1e6
    end
    echo "settle_us = $&settle"
  end
end
.endc
.end
