okarange-tia PRBS7 at 5 Gb/s, range L
.param rng=0 ipp=10u
.csparam tstop=53.6n tmax=4p
.include benches/fixture.inc
.include benches/prbs7_5g.inc
.include benches/prbs_amplitudes.inc
.end
