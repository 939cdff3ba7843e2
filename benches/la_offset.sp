okarange lane output offset at lap - lan, both ranges
.param rng=1
.include benches/lane_fixture.inc

.control
set num_threads=1

* range H, no light
op
let vos_h = 1000*(v(lap) - v(lan))
print v(xdut.xchain.outp) v(xdut.xchain.outn) v(lap) v(lan)
set hplot = $curplot

* range L, no light
alterparam rng=0
reset
op
let vos_l = 1000*(v(lap) - v(lan))
print v(xdut.xchain.outp) v(xdut.xchain.outn) v(lap) v(lan)
let vos_h = {$hplot}.vos_h
echo "vos_h_mv = $&vos_h"
echo "vos_l_mv = $&vos_l"

* keep the range of the larger magnitude, as the row's statistic takes one value a sample
let vos = vos_h
if abs(vos_l) gt abs(vos_h)
  let vos = vos_l
end
echo "vos_mv = $&vos"
.endc
.end
