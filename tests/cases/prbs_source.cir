* PRBS7 photocurrent source into a resistor
.param ipp=100u
Vdd vdd 0 1.2
.include prbs_source.inc
Rload in 0 1k

.control
set num_threads=1

* run at two amplitudes from one include
tran 1p 110n
write prbs_100u.raw v(in)
alterparam ipp=500u
reset
tran 1p 110n
write prbs_500u.raw v(in)
.endc
.end
