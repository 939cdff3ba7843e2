okarange-tia PRBS7 at 2.5 Gb/s, range H
.param rng=1 ipp=10u
.include benches/fixture.inc
.include benches/prbs7_2g5.inc

.control
set num_threads=1
save v(outp) v(outn)

* 10 uA pp
alterparam ipp=10u
reset
tran 2p 105.2n 0 5p
write prbs_10u.raw v(outp) v(outn)

* 100 uA pp
alterparam ipp=100u
reset
tran 2p 105.2n 0 5p
write prbs_100u.raw v(outp) v(outn)

* 500 uA pp
alterparam ipp=500u
reset
tran 2p 105.2n 0 5p
write prbs_500u.raw v(outp) v(outn)
.endc
.end
