zcd block testbench
.param code=0
.include benches/blocks/trim_code.spice
.include spice/bias.spice

* SUPPLIES
Vin vin 0 {vdd}
Vl vl 0 {vlogic}
Vh half 0 {vlogic/2}

* BIAS FROM THE BIAS BLOCK
* The bias block runs from supplies of its own, so Vin and Vl carry the detector's current
* alone. It is enabled at the operating point, long before the detector, as in the macro.
Vbvin bvin 0 {vdd}
Vbvl bvl 0 {vlogic}
Vben ben 0 {vlogic}
Xbias bvin bvl 0 ben ibias_cmp ibias_zcd ibias_seq bias_ok bias
Vibias ibias ibias_zcd 0
XPcmp ibias_cmp ibias_cmp bvin bvin sg13_hv_pmos w=2u l=4u
XPseq ibias_seq ibias_seq bvl bvl sg13_hv_pmos w=2u l=4u

* ENABLE AND TRIM
Ven ens 0 dc {vlogic} pwl(0 0 1n 0 3n {vlogic})
Ren ens en 1k
Vt4 t4s 0 {b4*vlogic}
Vt3 t3s 0 {b3*vlogic}
Vt2 t2s 0 {b2*vlogic}
Vt1 t1s 0 {b1*vlogic}
Vt0 t0s 0 {b0*vlogic}
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

* LX: PHASE A, DEAD TIME, THEN SW2 RAMP AT 60 UV/NS
Vsw sw 0 dc 0 pwl(0 {vdd} 150n {vdd} 152n -0.5 157n -0.5 158n -0.02 858n 0.022)
Rsw sw lx 10
Clx lx 0 1.5p

Xdut vin vl 0 ibias lx en t4 t3 t2 t1 t0 zc zcd
Czc zc 0 10f

.control
foreach c 0 16 31
  alterparam code = $c
  reset
  dc Vsw -0.02 0.022 50u
  meas dc ths when v(zc)=v(half) rise=1
  let th_static_mv = ths*1e3
  echo th_static_mv_c$c = $&th_static_mv
  set thsv = $&ths
  tran 0.2n 840n
  meas tran tlow when v(zc)=v(half) fall=1 td=100n
  meas tran tzc when v(zc)=v(half) rise=1 td=158n
  meas tran thd find v(lx) at=tzc
  meas tran ivin avg i(Vin) from=20n to=640n
  meas tran ilog avg i(Vl) from=20n to=640n
  meas tran ibias_on avg i(Vibias) from=20n to=640n
  meas tran pb50 find v(xdut.pbias) at=50n
  meas tran pb140 find v(xdut.pbias) at=140n
  meas tran vb50 find v(xdut.vb) at=50n
  meas tran vb140 find v(xdut.vb) at=140n
  let th_mv = thd*1e3
  let tran_points = length(time)
  let delay_ns = (thd-$thsv)/6e4*1e9
  let low_ns = (tlow-150e-9)*1e9
  let i_on_ua = -ivin*1e6
  let ilogic_on_ua = -ilog*1e6
  let i_off_na = -(i(Vin)[0]+i(Vibias)[0])*1e9
  let ibias_na = ibias_on*1e9
  let settle_pbias_mv = (pb50-pb140)*1e3
  let settle_vb_mv = (vb50-vb140)*1e3
  echo th_mv_c$c = $&th_mv
  echo delay_ns_c$c = $&delay_ns
  echo zc_low_after_lx_fall_ns_c$c = $&low_ns
  echo i_on_ua_c$c = $&i_on_ua
  echo ilogic_on_ua_c$c = $&ilogic_on_ua
  echo i_off_na_c$c = $&i_off_na
  echo ibias_na_c$c = $&ibias_na
  echo settle_pbias_mv_c$c = $&settle_pbias_mv
  echo settle_vb_mv_c$c = $&settle_vb_mv
  echo tran_points_c$c = $&tran_points
end
.endc
.end
