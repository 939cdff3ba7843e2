okarange-tia supply rejection, both ranges
.param rng=1
.include spice/tia_top.spice

* ripple on the supply alone
Vdd vdd 0 dc {vdd} ac 1

* reference and photocurrent from a quiet node of their own
Vquiet quiet 0 {vdd}
Iref quiet ibias 50u
Ipd quiet in dc 50u

* range pin through 1 kohm
Vrng rng 0 {rng*vdd}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the IP runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k

Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 in rng_h pd ibias outp outn tia_top

.control
set num_threads=1
save v(outp) v(outn)

* range H then range L
foreach range 1 0
  alterparam rng=$range
  reset
  op
  ac dec 40 10k 5g
  write supply_{$range}.raw v(outp) v(outn)

* gain from vdd to outp - outn, relative to the ripple
  let gdb = db(v(outp) - v(outn))
  meas ac lf_db max gdb from=100k to=100meg
  meas ac hf_db max gdb from=100meg to=2g
  echo "range $range"
  echo "lf_db = $&lf_db"
  echo "hf_db = $&hf_db"
end
.endc
.end
