okarange-tia AC response, range L
.param rng=0
.include benches/fixture.inc
.include benches/ac_measure.inc
.end
