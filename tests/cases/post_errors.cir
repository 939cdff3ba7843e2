* behavioural TIA with 20 mV offset for the error-count tests
.param ipp=10u
Vdd vdd 0 1.2
.include prbs_errors.inc

* 1 kohm differential, one pole at 80 ps, offset swamps the 10 uA swing
Rin in 0 1k
Cin in 0 80f
Vref ref 0 {ipp*64/127*1k}
Vcmp cmp 0 0.61
Vcmn cmn 0 0.59
Eoutp outp cmp in ref 0.5
Eoutn outn cmn ref in 0.5

.control
set num_threads=1

* three amplitudes from one include
tran 1p 105.2n
write prbs_10u.raw v(outp) v(outn)
alterparam ipp=100u
reset
tran 1p 105.2n
write prbs_100u.raw v(outp) v(outn)
alterparam ipp=500u
reset
tran 1p 105.2n
write prbs_500u.raw v(outp) v(outn)
.endc
.end
