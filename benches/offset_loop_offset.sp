offset_loop systematic offset against the correction current
.param vcm=1.0

Vdd vdd 0 {vdd}

* bias vbl and vbn from the bias block's diodes, fed 10 uA and 50 uA
Ibl vdd vbl 10u
XMBL vbl vbl 0 0 sg13_lv_nmos w=2u l=2u ng=1
Ibn vdd vbn 50u
XMBN vbn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1

* hold in at 0.40 V and drive the outputs about vcm, pd low
Vpd pd 0 0
Vin in 0 0.4
Vcm cm 0 {vcm}
Vd diff 0 0
Ep outp cm diff 0 0.5
En outn cm diff 0 -0.5

XDUT vdd 0 outp outn vbl vbn pd in offset_loop

.control
* sweep the differential output across the balance point
* Below about 45 uA (tt) the start-up switch takes over, so no offset is read under 120 uA.
dc Vd -3m 3m 2u
let ic = -i(vin)
meas dc ic_zero find ic at=0
meas dc ic_step find ic at=0.5e-3
meas dc vd_mid when ic=120e-6
meas dc vd_high when ic=480e-6

* report the input offset at the 120 uA balance current and at the top of the range
let ic_zero_ua = 1e6 * ic_zero
let gm_ms = 1000 * (ic_step - ic_zero) / 0.5e-3
let offset_signed_mv = 1000 * vd_mid
let offset_high_mv = 1000 * vd_high
let offset_mv = abs(offset_signed_mv)
echo "ic_zero_ua = $&ic_zero_ua"
echo "gm_ms = $&gm_ms"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
