okarange-tia output offset, range L
.param rng=0
.include benches/fixture.inc

.control
set num_threads=1
op
let vos = 1000*(v(outp) - v(outn))
print v(in) v(outp) v(outn)
echo "vos_mv = $&vos"
.endc
.end
