* behavioural TIA for the eye post-processing tests
.param ipp=100u
Vdd vdd 0 1.2
.include prbs_eye.inc
Iac vdd in DC 0 AC 1

* 1 kohm differential, one pole at 80 ps
Rin in 0 1k
Cin in 0 80f
Vref ref 0 {ipp*64/127*1k}
Vcm cm 0 0.6
Eoutp outp cm in ref 0.5
Eoutn outn cm ref in 0.5

.control
set num_threads=1

* mid-band transimpedance
ac lin 1 100e6 100e6
let zt_mid_ohm = mag(v(outp) - v(outn))
print zt_mid_ohm

* eye at 5 Gb/s
tran 0.5p 53.6n
write eye.raw v(outp) v(outn)
.endc
.end
