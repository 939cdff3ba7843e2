parallel fingers merged and as extracted
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include fingers.spice
Vdd vdd 0 1.2
Vg g 0 0.7
Va a 0 dc 0.6 ac 1
Vb b 0 0.6
XF vdd 0 a b g fingers

.control
set num_threads=1
op
let ia = -1e6 * i(va)
let ib = -1e6 * i(vb)
echo "ia_ua = $&ia"
echo "ib_ua = $&ib"
ac lin 1 1g 1g
let ya = 1e6 * abs(i(va))
echo "ya_us = $&ya"
.endc
.end
