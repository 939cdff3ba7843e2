* Sources and loads around the top level

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 50u

* range pin through 1 kohm
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the IP runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* photodiode capacitance and next-stage loads
Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f

XDUT vdd 0 in rng_h pd ibias outp outn tia_top
