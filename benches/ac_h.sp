okarange-tia AC response, range H
.param rng=1
.include benches/fixture.inc
.include benches/ac_measure.inc
.end
