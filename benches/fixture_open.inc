* Testbench with the booster and offset loops opened for AC
.include spice/tia_core.spice
.include spice/poststage.spice
.include spice/offset_loop.spice
.include spice/bias.spice

* supply, reference, range pin
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k

* photodiode and loads
Ipd vdd in dc {ipd} ac 0
Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f

* blocks joined as in tia_top, with a probe source at each loop input
XCORE vdd 0 in ins inr inrs rng_h vbn vbl vo vr tia_core
XPOST vdd 0 vo vr vbn outp outn poststage
XLOOP vdd 0 outpl outnl vbl in offset_loop
XBIAS vdd 0 ibias vbn vbl bias
Vbrk ins in dc 0 ac 0
Vbrkr inrs inr dc 0 ac 0
Vbrkp outpl outp dc 0 ac 0
Vbrkn outnl outn dc 0 ac 0

* wire loads as in tia_top
XCWVO vo 0 cparasitic c=10f
XCWVR vr 0 cparasitic c=5f
XCWIN in 0 cparasitic c=5f
XCWVBN vbn 0 cparasitic c=10f
XCWVBL vbl 0 cparasitic c=5f
