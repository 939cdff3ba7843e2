* PRBS7 runs at 10, 100 and 500 uA pp
* The including deck sets tstop and tmax with .csparam.
.control
set num_threads=1
save v(outp) v(outn)

* 10 uA pp
alterparam ipp=10u
reset
tran 2p $&tstop 0 $&tmax
write prbs_10u.raw v(outp) v(outn)

* 100 uA pp
alterparam ipp=100u
reset
tran 2p $&tstop 0 $&tmax
write prbs_100u.raw v(outp) v(outn)

* 500 uA pp
alterparam ipp=500u
reset
tran 2p $&tstop 0 $&tmax
write prbs_500u.raw v(outp) v(outn)
.endc
