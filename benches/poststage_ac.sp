okarange-tia post-stage gain and bandwidth, alone into 50 fF a side
.param rng=0 drop=0.116

* supply and the bias diode of the bias block
Vdd vdd 0 {vdd}
Ibias vdd vbn 50u
XMB vbn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1

* vo and vr at the core's quiescent level, a load drop below vdd, with the signal on vo
Vvo vo 0 dc {vdd - drop} ac 1
Vvr vr 0 dc {vdd - drop}

* range pin driven, pd held low
Vrng rng_h 0 {rng*vdd}
Vpd pd 0 0

Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 vo vr vbn rng_h pd outp outn poststage

.control
set num_threads=1

* range L then range H, each at its own vo level
foreach range 0 1
  if $range eq 0
    alterparam rng=0
    alterparam drop=0.116
  else
    alterparam rng=1
    alterparam drop=0.222
  end
  reset
  op
  let itail = 1000*(-i(vdd) - 50e-6)
  echo "range $range"
  echo "tail_ma = $&itail"
  ac dec 50 10meg 100g
  let gain = abs(v(outp) - v(outn))
  meas ac gmid find gain at=100e6
  let edge = gmid/sqrt(2)
  meas ac bw when gain=edge fall=last
  let gaindb = 20*log10(gmid)
  let bwghz = bw/1e9
  echo "gain_db = $&gaindb"
  echo "bw_ghz = $&bwghz"
end
.endc
.end
