okarange limamp AC gain, range L
.param rng=0 vcm=1.0
.include benches/la_fixture.inc
.include benches/la_ac_measure.inc
.end
