okarange lane PRBS7 at 5 Gb/s, 10 uA pp, range L, one pattern period
.param rng=0 ipp=10u
.include benches/lane_fixture.inc
.include benches/prbs7_5g.inc

.control
set num_threads=1
save v(lap) v(lan)

* stop four bits after the first period, which is all the post step judges
tran 2p 28.2n 0 4p
write lane_prbs.raw v(lap) v(lan)

* mean of lap - lan over that period, an analog figure beside the error count
let vdiff = v(lap) - v(lan)
meas tran vmean avg vdiff from=2n to=27.4n
let mean_mv = 1000*vmean
echo "mean_mv = $&mean_mv"
.endc
.end
