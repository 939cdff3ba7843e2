okarange-tia PRBS7 at 2.5 Gb/s, range H
.param rng=1 ipp=10u
.csparam tstop=105.2n tmax=5p
.include benches/fixture.inc
.include benches/prbs7_2g5.inc
.include benches/prbs_amplitudes.inc
.end
