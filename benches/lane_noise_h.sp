okarange lane input-referred noise, range H
.param rng=1
.include benches/lane_fixture.inc
Ipd vdd in dc 50u ac 1

.control
set num_threads=1
op

* mid-band transimpedance at lap - lan
ac lin 1 100meg 100meg
let ztmid = abs(v(lap) - v(lan))
set acplot = $curplot

* output noise of lap - lan, 10 MHz to 2 GHz, over the mid-band transimpedance
noise v(lap,lan) Ipd dec 50 10meg 2g 1
let ztmid = {$acplot}.ztmid
let inua = 1e6*onoise_total/ztmid
* ngspice's own input-referred figure divides each frequency by its own gain; printed beside it
let pointwise_ua = 1e6*inoise_total
echo "zt_mid_ohm = $&ztmid"
echo "in_pointwise_ua = $&pointwise_ua"
echo "in_rms_ua = $&inua"
.endc
.end
