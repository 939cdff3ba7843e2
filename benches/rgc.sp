okarange-tia input stage: R_in and input pole, equations against AC
.param rng=1
.include benches/fixture.inc
Ipd vdd in dc 50u ac 1

.control
set num_threads=1
op

* small-signal values from the operating point
let gm5 = @n.xdut.xcore.xm5.nsg13_lv_nmos[gm]
let gmb5 = @n.xdut.xcore.xm5.nsg13_lv_nmos[gmb]
let gds5 = @n.xdut.xcore.xm5.nsg13_lv_nmos[gds]
let gm1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]
let gds1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[gds]
let rb = (v(vdd) - v(xdut.xcore.g5))/@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let rl = (v(vdd) - v(xdut.vo))/@n.xdut.xcore.xm5.nsg13_lv_nmos[ids]
let gb = 1/rb + gds1
let boost = gm1/gb

* R_in = (1 + gds5 R_L) / (gm5 (1 + g_m1 R_B) + gmb5 + gds5), the body term not boosted
let rineq = (1 + gds5*rl)/(gm5*(1 + boost) + gmb5 + gds5)
echo "rin_eq_ohm = $&rineq"

* charge derivatives at in and g5 (cXY = -dQX/dVY), with the overlaps the model keeps apart
let ovl5s = @n.xdut.xcore.xm5.nsg13_lv_nmos[cgsol]
let ovl5d = @n.xdut.xcore.xm5.nsg13_lv_nmos[cgdol]
let ovl1s = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgsol]
let ovl1d = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgdol]
let cm5 = @n.xdut.xcore.xm5.nsg13_lv_nmos[cjs] + @n.xdut.xcore.xm5.nsg13_lv_nmos[css]
let cm1 = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgg] + ovl1s + ovl1d
let cms = @n.xdut.xcore.xms.nsg13_lv_nmos[cjd] + @n.xdut.xcore.xms.nsg13_lv_nmos[cdd] + @n.xdut.xcore.xms.nsg13_lv_nmos[cgdol]
let cmc = @n.xdut.xloop.xmc.nsg13_lv_nmos[cjd] + @n.xdut.xloop.xmc.nsg13_lv_nmos[cdd] + @n.xdut.xloop.xmc.nsg13_lv_nmos[cgdol]
let cin = 250e-15 + 15e-15 + cm5 + ovl5s + cm1 + cms + cmc
let cg5 = @n.xdut.xcore.xm5.nsg13_lv_nmos[cgg] + ovl5s + ovl5d + @n.xdut.xcore.xm1.nsg13_lv_nmos[cjd] + @n.xdut.xcore.xm1.nsg13_lv_nmos[cdd] + ovl1d + 5e-15
let cforward = @n.xdut.xcore.xm5.nsg13_lv_nmos[cgs] + ovl5s + @n.xdut.xcore.xm1.nsg13_lv_nmos[cdg] + ovl1d
let creverse = @n.xdut.xcore.xm5.nsg13_lv_nmos[csg] + ovl5s + @n.xdut.xcore.xm1.nsg13_lv_nmos[cgd] + ovl1d
let gs = (gm5 + gmb5 + gds5)/(1 + gds5*rl)
let gf = gm5/(1 + gds5*rl)
print gm5 gmb5 gds5 gm1 rb rl boost rineq cin cg5 cforward creverse

* carry the values into the AC plot
set rineqv = $&rineq
set gsv = $&gs
set gfv = $&gf
set gm1v = $&gm1
set gbv = $&gb
set cinv = $&cin
set cg5v = $&cg5
set cfv = $&cforward
set crv = $&creverse

ac dec 40 1meg 50g

* two-node model of in and g5
let s = j(2*pi*frequency)
let a11 = s*$cinv + $gsv
let a12 = -(s*$crv + $gfv)
let a21 = $gm1v - s*$cfv
let a22 = s*$cg5v + $gbv
let zeq = a22/(a11*a22 - a12*a21)
let zeqmag = abs(zeq)
meas ac zeq0 find zeqmag at=10e6
let edgeeq = zeq0/sqrt(2)
meas ac fineq when zeqmag=edgeeq fall=1

* the same from the transistors
let zamp = v(in)/(1 - v(in)*j(2*pi*frequency*250e-15))
let zampmag = abs(zamp)
meas ac rinac find zampmag at=10e6
let zinmag = abs(v(in))
meas ac zin0 find zinmag at=10e6
let edge = zin0/sqrt(2)
meas ac finac when zinmag=edge fall=1

let fineqg = fineq/1e9
let finacg = finac/1e9
echo "rin_ac_ohm = $&rinac"
echo "fin_eq_ghz = $&fineqg"
echo "fin_ac_ghz = $&finacg"

* agreement
let rinerr = 100*abs($rineqv - rinac)/rinac
let finerr = 100*abs(fineq - finac)/finac
echo "rin_error_pct = $&rinerr"
echo "fin_error_pct = $&finerr"
.endc
.end
