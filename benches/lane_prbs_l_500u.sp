okarange lane PRBS7 at 5 Gb/s, 500 uA pp, range L
.param rng=0 ipp=500u
.include benches/lane_fixture.inc
.include benches/prbs7_5g.inc

.control
set num_threads=1
save v(lap) v(lan)
tran 2p 53.6n 0 4p
write lane_prbs.raw v(lap) v(lan)
.endc
.end
