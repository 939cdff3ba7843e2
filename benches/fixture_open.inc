* Testbench with the booster and offset loops opened for AC
.include spice/tia_top.spice

* supply, reference, range pin
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the IP runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

* photodiode and loads
Ipd vdd in dc {ipd} ac 0
Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f

* the top level's own chain, with a probe source at each loop input
XDUT vdd 0 in ins inr inrs rng_h pd ibias outp outn outpl outnl tia_chain
Vbrk ins in dc 0 ac 0
Vbrkr inrs inr dc 0 ac 0
Vbrkp outpl outp dc 0 ac 0
Vbrkn outnl outn dc 0 ac 0
