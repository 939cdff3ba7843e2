okarange-tia supply rejection, both ranges
.param rng=1 kcat=0 rcat=1m ccat=1f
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

* photodiode cathode: quiet for the rows, then on vdd, then through a 200 ohm and 20 pF filter
Ecat catsrc 0 vdd 0 {kcat}
Rcat catsrc cat {rcat}
Ccat cat 0 {ccat}
Cpd in cat 250f
Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 in rng_h pd ibias outp outn tia_top

.control
set num_threads=1
save v(outp) v(outn)

* range H then range L
foreach range 1 0
  alterparam rng=$range
  alterparam kcat=0
  alterparam rcat=1m
  alterparam ccat=1f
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
  let gain_own = v(outp) - v(outn)
  set ownplot = $curplot

* transimpedance on the same points, the ripple off
  alter @vdd[acmag] = 0
  alter @ipd[acmag] = 1
  ac dec 40 10k 5g
  let zt = v(outp) - v(outn)
  set ztplot = $curplot
  alter @ipd[acmag] = 0
  alter @vdd[acmag] = 1

* the cathode on vdd, then through the filter
  alterparam kcat=1
  reset
  op
  ac dec 40 10k 5g
  let gain_vdd = v(outp) - v(outn)
  set vddplot = $curplot
  alterparam rcat=200
  alterparam ccat=20p
  reset
  op
  ac dec 40 10k 5g
  let gain_rc = v(outp) - v(outn)

* photocurrent per 10 mV of ripple, 100 MHz to 2 GHz, as figures with no row
  let zt = {$ztplot}.zt
  let iin_own = 1e6*0.01*abs({$ownplot}.gain_own/zt)
  let iin_vdd = 1e6*0.01*abs({$vddplot}.gain_vdd/zt)
  let iin_rc = 1e6*0.01*abs(gain_rc/zt)
  write supply_input_{$range}.raw iin_own iin_vdd iin_rc
  meas ac own_hf_ua max iin_own from=100meg to=2g
  meas ac cathode_vdd_hf_ua max iin_vdd from=100meg to=2g
  meas ac cathode_rc_hf_ua max iin_rc from=100meg to=2g
  echo "own_hf_ua = $&own_hf_ua"
  echo "cathode_vdd_hf_ua = $&cathode_vdd_hf_ua"
  echo "cathode_rc_hf_ua = $&cathode_rc_hf_ua"
  alterparam kcat=0
end
.endc
.end
