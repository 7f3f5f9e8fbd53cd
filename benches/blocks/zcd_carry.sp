zcd trim carry testbench
.param code=0
.include benches/blocks/trim_code.spice
.include spice/bias.spice

* SUPPLIES
Vin vin 0 {vdd}
Vl vl 0 {vlogic}
Vh half 0 {vlogic/2}

* ENABLE AND TRIM
Ven en 0 {vlogic}
Vt4 t4 0 {b4*vlogic}
Vt3 t3 0 {b3*vlogic}
Vt2 t2 0 {b2*vlogic}
Vt1 t1 0 {b1*vlogic}
Vt0 t0 0 {b0*vlogic}

* LX
Vsw lx 0 0

* BIAS FROM THE BIAS BLOCK
Xbias vin vl 0 en ibias_cmp ibias ibias_seq bias_ok bias
XPcmp ibias_cmp ibias_cmp vin vin sg13_hv_pmos w=2u l=4u
XPseq ibias_seq ibias_seq vl vl sg13_hv_pmos w=2u l=4u

Xdut vin vl 0 ibias lx en t4 t3 t2 t1 t0 zc zcd

.control
set carry_max = -1
set carry_min = 1
set carry_max_code = 0
set carry_min_code = 0
set below = none
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset

  * Coarse sweep, then 5 uV steps around the crossing
  dc Vsw -0.03 0.025 100u
  meas dc thc when v(zc)=v(half) rise=1
  let lo = thc-150u
  let hi = thc+150u
  dc Vsw $&lo $&hi 5u
  meas dc ths when v(zc)=v(half) rise=1
  let th_mv = ths*1e3
  echo th_mv_c$c = $&th_mv

  * Step from the code below
  if $c > 0
    let step_mv = th_mv-$th_prev
    echo step_mv_c$below = $&step_mv
    if step_mv > $carry_max
      set carry_max = $&step_mv
      set carry_max_code = $below
    end
    if step_mv < $carry_min
      set carry_min = $&step_mv
      set carry_min_code = $below
    end
  end
  set th_prev = $&th_mv
  set below = $c
end
echo carry_max_mv = $carry_max
echo carry_max_from_code = $carry_max_code
echo carry_min_mv = $carry_min
echo carry_min_from_code = $carry_min_code
.endc
.end
