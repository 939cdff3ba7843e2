okarange-tia eye at 5 Gb/s, range L
.param rng=0 ipp=100u
.include benches/fixture.inc
.include benches/prbs7_5g.inc
Iac vdd in dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn)
op

* mid-band swing reference
ac dec 20 10meg 1g
let ztmag = abs(v(outp) - v(outn))
meas ac zmid find ztmag at=100e6
echo "zt_mid_ohm = $&zmid"

* PRBS7 from the lead-in at the pattern mean
tran 2p 53.6n 0 4p
write eye.raw v(outp) v(outn)
.endc
.end
