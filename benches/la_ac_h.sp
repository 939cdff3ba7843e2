okarange limamp AC gain, range H
.param rng=1 vcm=1.0
.include benches/la_fixture.inc
.include benches/la_ac_measure.inc
.end
