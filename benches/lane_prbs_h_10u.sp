okarange lane PRBS7 at 2.5 Gb/s, 10 uA pp, range H
.param rng=1 ipp=10u
.include benches/lane_fixture.inc
.include benches/prbs7_2g5.inc

.control
set num_threads=1
save v(lap) v(lan)
tran 2p 105.2n 0 5p
write lane_prbs.raw v(lap) v(lan)
.endc
.end
