bias output currents against their ratio to the reference

* feed the reference and hold pd low
Vdd vdd 0 {vdd}
Iref vdd ibias 50u
Vpd pd 0 0
XDUT vdd 0 ibias pd vbn vbs vbl bias

* load vbn and vbs with one 5 um unit each and vbl with one vbl diode unit, drains at 0.4 V
XMN dn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
XMS ds vbs 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
XML dl vbl 0 0 sg13_lv_nmos w=2u l=2u ng=1
Vdn dn 0 0.4
Vds ds 0 0.4
Vdl dl 0 0.4

.control
op

* convert each load current to its error against the ratio
let err_vbn = 100 * (-i(vdn) / 50e-6 - 1)
let err_vbs = 100 * (-i(vds) / 50e-6 - 1)
let err_vbl = 100 * (-i(vdl) / 10e-6 - 1)
let worst = abs(err_vbn)
if abs(err_vbs) > worst
  let worst = abs(err_vbs)
end

* report each error and the worst of the two sink biases
echo "vbn_error_pct = $&err_vbn"
echo "vbs_error_pct = $&err_vbs"
echo "vbl_error_pct = $&err_vbl"
echo "sink_error_pct = $&worst"
.endc
.end
