* behavioural lane for the node and one-period tests of the post step
.param ipp=10u
Vdd vdd 0 1.2
.include prbs_errors.inc

* front end as in post_errors.cir, 20 mV offset at outp - outn
Rin in 0 1k
Cin in 0 80f
Vref ref 0 {ipp*64/127*1k}
Vcmp cmp 0 0.61
Vcmn cmn 0 0.59
Eoutp outp cmp in ref 0.5
Eoutn outn cmn ref in 0.5

* amplifier after it, gain 5, its offset removed
Vcml cml 0 0.9
Elap lap cml in ref 2.5
Elan lan cml ref in 2.5

.control
set num_threads=1

* two periods, then one period and four bits
tran 1p 105.2n
write lane_two.raw v(outp) v(outn) v(lap) v(lan)
reset
tran 1p 54.4n
write lane_one.raw v(outp) v(outn) v(lap) v(lan)
.endc
.end
