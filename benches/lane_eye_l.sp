okarange lane eye at 5 Gb/s, range L
.param rng=0 ipp=100u
.include benches/lane_fixture.inc
.include benches/prbs7_5g.inc
Iac vdd in dc 0 ac 1

.control
set num_threads=1
save v(lap) v(lan)
op

* mid-band swing reference at lap - lan
ac dec 20 10meg 1g
let ztmag = abs(v(lap) - v(lan))
meas ac zmid find ztmag at=100e6
echo "zt_mid_ohm = $&zmid"

* PRBS7 from the lead-in at the pattern mean
tran 2p 53.6n 0 4p
write lane_eye.raw v(lap) v(lan)
.endc
.end
