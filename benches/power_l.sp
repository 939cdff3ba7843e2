okarange-tia supply power, range L, idle
.param rng=0
.include benches/fixture.inc

.control
set num_threads=1
save i(vdd) v(vdd)

* idle transient, reference current included
tran 20p 20n
meas tran isupply avg i(vdd) from=5n to=20n
meas tran vsupply avg v(vdd) from=5n to=20n
let pmw = -1000*isupply*vsupply
echo "p_mw = $&pmw"
.endc
.end
