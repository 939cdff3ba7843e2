okarange-tia range change out of traffic
.param rng=1
.include spice/tia_top.spice

* rng_h falls at 0.5 us (H to L) and rises at 15.5 us (L to H)
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Vrng rng 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 15.5u 0 15.5001u {vdd})
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the IP runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k
Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 in rng_h pd ibias outp outn tia_top

* photocurrent held at the PRBS7 mean of 100 uA pp
* The pattern itself is left out to keep the run short. The baseline that the
* loop restores depends only on the mean, which this source carries.
Ipd vdd in dc 50.4u

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 30.5u 0 5n

* settle to 15 mV and to 1 mV of the value reached 15 us later
* Range L has the slowest loop, about 3 us, so shorter segments end before it settles.
let vdiff = v(outp) - v(outn)
meas tran final_l find vdiff at=15.4u
meas tran final_h find vdiff at=30.4u
let error_l = abs(vdiff - final_l) + (time lt 0.5e-6)
let error_h = abs(vdiff - final_h) + (time lt 15.5e-6)
meas tran tl when error_l=0.015 cross=last from=0 to=15.4u
meas tran th when error_h=0.015 cross=last from=0 to=30.4u
meas tran tl_fine when error_l=0.001 cross=last from=0 to=15.4u
meas tran th_fine when error_h=0.001 cross=last from=0 to=30.4u
let settle_l = (tl - 0.5u)*1e9
let settle_h = (th - 15.5u)*1e9
let fine_l = (tl_fine - 0.5u)*1e9
let fine_h = (th_fine - 15.5u)*1e9
echo "settle_ns = $&settle_l"
echo "settle_ns = $&settle_h"
echo "settle_1mv_ns = $&fine_l"
echo "settle_1mv_ns = $&fine_h"
.endc
.end
