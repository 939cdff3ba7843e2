okarange-tia operating point, both ranges, no photocurrent
.param rng=1
.include benches/fixture.inc

.control
set num_threads=1
foreach range 1 0
  alterparam rng=$range
  reset
  op
  echo "range $range"
  let in_v = v(in)
  let g5_v = v(xdut.xcore.g5)
  let vo_v = v(xdut.vo)
  let vr_v = v(xdut.vr)
  let out_cm_v = (v(outp) + v(outn))/2
  let tail_v = v(xdut.xpost.tail)
  let i5_ma = 1000*@n.xdut.xcore.xm5.nsg13_lv_nmos[ids]
  let i1_ma = 1000*@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
  let is_ma = 1000*@n.xdut.xcore.xms.nsg13_lv_nmos[ids]
  let ic_ua = 1e6*@n.xdut.xloop.xmc.nsg13_lv_nmos[ids]
  let itail_ma = 1000*@n.xdut.xpost.xmt.nsg13_lv_nmos[ids]
  let idd_ma = -1000*i(vdd)
  echo "in_v = $&in_v"
  echo "g5_v = $&g5_v"
  echo "vo_v = $&vo_v"
  echo "vr_v = $&vr_v"
  echo "out_cm_v = $&out_cm_v"
  echo "tail_v = $&tail_v"
  echo "i5_ma = $&i5_ma"
  echo "i1_ma = $&i1_ma"
  echo "is_ma = $&is_ma"
  echo "ic_ua = $&ic_ua"
  echo "itail_ma = $&itail_ma"
  echo "idd_ma = $&idd_ma"
end
.endc
.end
