comparator block bench
Vvin vin 0 pwl(0 0 0.5u {vdd})
Vvlogic vlogic 0 {vlogic}
Vcmp_vin vin cmp_vin 0
Vcmp_vlogic vlogic cmp_vlogic 0

* BIAS FROM THE BIAS BLOCK
Venb enb_src 0 pwl(0 0 1u 0 1.005u {vlogic})
Renb enb_src enb 1k
Xbias vin vlogic 0 enb ibias_cmp zcd seq bias_ok bias
Vzcd vin zcd_s 0
XPzcd zcd zcd zcd_s vin sg13_hv_pmos w=2u l=4u
Vseq vlogic seq_s 0
XPseq seq seq seq_s vlogic sg13_hv_pmos w=2u l=4u

* STIMULUS
* The comparator is enabled from t = 0 so the first microsecond checks the
* no-bias default, and it is disabled at 62 us with OUT above the threshold.
Ven en_src 0 pwl(0 {vlogic} 62u {vlogic} 62.005u 0)
Ren en_src en 1k
Vst st_src 0 pwl(0 0 34u 0 34.005u {vlogic})
Rst st_src startup 1k
Vref vref_src 0 0.6
Rref vref_src vref 10k
Vout out_src 0 pwl(0 0.55 10u 0.55 20u 0.65 22u 0.65 32u 0.55 35u 0.55 45u 0.45 47u 0.45 57u 0.55)
Rout out_src out 1k

Xcmp cmp_vin cmp_vlogic 0 ibias_cmp out vref startup en cmp_low comparator
Ccmp_low cmp_low 0 15f

.option method=gear reltol=1e-4
.tran 10n 70u 0 20n

.control
run
let half = 0.5*v(vlogic)[0]
meas tran cmp_low_nobias find v(cmp_low) at=0.9u
meas tran cmp_low_off find v(cmp_low) at=69u
meas tran t_x1 when v(out)=0.6 rise=1
meas tran t_c1 when v(cmp_low)=half fall=1 from=10u
meas tran v_c1 find v(out) when v(cmp_low)=half fall=1 from=10u
meas tran t_x2 when v(out)=0.6 fall=1
meas tran t_c2 when v(cmp_low)=half rise=1 from=25u
meas tran v_c2 find v(out) when v(cmp_low)=half rise=1 from=25u
meas tran v_s1 find v(out) when v(cmp_low)=half rise=1 from=35u
meas tran t_s1 when v(cmp_low)=half rise=1 from=35u
meas tran v_s2 find v(out) when v(cmp_low)=half fall=1 from=47u
meas tran t_s2 when v(cmp_low)=half fall=1 from=47u
meas tran ivin_q avg i(Vcmp_vin) from=8u to=9.5u
meas tran ivlogic_q avg i(Vcmp_vlogic) from=8u to=9.5u
meas tran ivin_pk1 max i(Vcmp_vin) from=12u to=24u
meas tran ivin_pk2 max i(Vcmp_vin) from=24u to=32u
meas tran ivl_pk1 max i(Vcmp_vlogic) from=12u to=32u
meas tran vref_pin avg v(vref) from=8u to=9u
let t_fall = (t_c1-t_x1)*1e6
let t_rise = (t_c2-t_x2)*1e6
let center = ((v_c1+v_c2)/2-vref_pin)*1e3
let th_st = (vref_pin-(v_s1+v_s2)/2)*1e3
let iq = (ivin_q+ivlogic_q)*1e9
let ipk = max(ivin_pk1,ivin_pk2)*1e6
let ipk_vl = ivl_pk1*1e6
echo "t_fall_us = $&t_fall"
echo "t_rise_us = $&t_rise"
echo "center_mv = $&center"
echo "th_startup_mv = $&th_st"
echo "iq_na = $&iq"
echo "ipk_ua = $&ipk"
echo "ipk_vlogic_ua = $&ipk_vl"
echo "cmp_low_nobias_v = $&cmp_low_nobias"
echo "cmp_low_off_v = $&cmp_low_off"
wrdata cmp_wave.txt v(out) v(cmp_low) v(xcmp.stage1) v(xcmp.stage2) v(xcmp.stage3) i(Vcmp_vin) v(xcmp.present) v(vref) v(xcmp.tail) v(xcmp.load) v(xcmp.offset_source) v(ibias_cmp)

.endc
.end
