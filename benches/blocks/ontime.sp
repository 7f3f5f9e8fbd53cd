on-time generator: inductor peak current of a burst of regulation pulses, sequencer and power stage with the real bias and detector
* SUPPLIES
* Both rails ramp up from zero, so the operating point is that of the unpowered circuit.
Vin vin 0 pwl(0 0 0.5u {vdd})
Vlog vlogic 0 pwl(0 0 0.5u {vlogic})

* STIMULI
* EN rises once the rails are up, run releases the sequencer once the bias has settled, and the
* comparator then asks for a burst of pulses, as in regulation.
Ven en_s 0 pwl(0 0 0.6u 0 0.602u {vlogic})
Vrun run_s 0 pwl(0 0 3.0u 0 3.002u {vlogic})
Vcmp cmp_s 0 pwl(0 0 3.3u 0 3.302u {vlogic} 5.8u {vlogic} 5.802u 0)
Rin1 en_s en 1k
Rin6 run_s run 1k
* driver outputs and wires: without them each 1 kohm source sees only gate capacitance
Cin1 en 0 0.5p
Cin2 cmp_low 0 0.5p
Cin6 run 0 0.5p
Rin2 cmp_s cmp_low 1k
Rcal cal_mode 0 1k
Rcalp cal_pulse 0 1k
* mid trim code
Rt4 trim4 vlogic 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* VREF as the SoC gives it, for the on-time comparator
Vref_src vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p

* CELLS UNDER TEST
XB vin vlogic 0 en ibias_cmp ibias_zcd ibias_seq bias_ok bias
XZ vin vlogic 0 ibias_zcd lx zcd_en trim4 trim3 trim2 trim1 trim0 zc zcd
XSQ vin vlogic 0 ibias_seq lx vref run cmp_low zc cal_mode cal_pulse sw2_off sample hs_on ls_on zcd_en strobe pulse_done timeout trip sequencer
XPS vin vlogic 0 lx out en hs_on ls_on sw2_off sample trip power_stage
XPcmp ibias_cmp ibias_cmp vin vin sg13_hv_pmos w=2u l=4u
XL vin vlogic 0 lx strobe cal_mode late polarity_latch
Xlin_late late_l late vlogic 0 sg13g2_buf_1

* INDUCTOR AND OUTPUT
* OUT is held at VREF by a source, because a pulse moves it by a few millivolts only. A
* capacitor with an initial condition starts near 0 V wherever the operating point fails and
* ngspice falls back to a transient start, which raises the first peak by 40% at 2.0 V.
L1 lx nl 100u
Rdcr nl nm 4
Vil nm out 0
Vout out 0 0.6
Clx lx 0 1p
Cdone pulse_done 0 5f
Ctmo timeout 0 5f
Cok bias_ok 0 5f

.options method=gear reltol=1e-4
.tran 1n 6.6u 0 2n
.control
run

* PEAK OF EACH PULSE
meas tran ta1 when v(hs_on)=0.5 rise=1 td=3.1u
meas tran ta2 when v(hs_on)=0.5 rise=2 td=3.1u
meas tran ta3 when v(hs_on)=0.5 rise=3 td=3.1u
meas tran tb1 when v(ls_on)=0.5 fall=1 td=3.1u
meas tran tb2 when v(ls_on)=0.5 fall=2 td=3.1u
meas tran tb3 when v(ls_on)=0.5 fall=3 td=3.1u
meas tran ipk1 max i(Vil) from=$&ta1 to=$&tb1
meas tran ipk2 max i(Vil) from=$&ta2 to=$&tb2
meas tran ipk3 max i(Vil) from=$&ta3 to=$&tb3
let ipk_ma = ipk1*1e3
print ipk_ma
let ipk_ma = ipk2*1e3
print ipk_ma
let ipk_ma = ipk3*1e3
print ipk_ma

* TIMING OF THE FIRST PULSE
meas tran tc1 when v(hs_on)=0.5 fall=1 td=$&ta1
meas tran tz2 when v(pulse_done)=0.5 rise=1 td=$&tb2
meas tran tz1 when v(pulse_done)=0.5 rise=1 td=$&tb1
meas tran ts1 when v(strobe)=0.5 rise=1 td=$&tb1
meas tran tt1 when v(strobe)=0.5 fall=1 td=$&ts1
let ton_ns = (tc1 - ta1)*1e9
let tls_ns = (tb1 - tc1)*1e9
let tdone_ns = (tz1 - tb1)*1e9
let strobe_start_ns = (ts1 - tz1)*1e9
let strobe_end_ns = (tt1 - tz1)*1e9
let wait_ns = (ta2 - tz1)*1e9
let wait2_ns = (ta3 - tz2)*1e9
print ton_ns
print tls_ns
print tdone_ns
print strobe_start_ns
print strobe_end_ns
print wait_ns
print wait2_ns

* PHASE B OF EACH PULSE
* A detector that has not yet read the current as positive when the blanking ends opens SW2
* near the peak, which shows as a phase B of a few tens of ns.
meas tran tc2 when v(hs_on)=0.5 fall=1 td=$&ta2
meas tran tc3 when v(hs_on)=0.5 fall=1 td=$&ta3
let phase_b_ns = (tb1 - tc1)*1e9
print phase_b_ns
let phase_b_ns = (tb2 - tc2)*1e9
print phase_b_ns
let phase_b_ns = (tb3 - tc3)*1e9
print phase_b_ns

* PULSES WITH NO TRIP
* A detector whose level lies above the peak never reads low in phase B, and the pulse ends at
* the blanking with no trip of its own.
let zc_missing = 0
foreach pulse 1 2 3
  let zc_low = (time ge tc$pulse) * (time le tb$pulse) * (v(zc) lt 0.5)
  if vecmax(zc_low) eq 0
    let zc_missing = zc_missing + 1
  end
end
print zc_missing

* SECOND PULSE FOR THE MODEL
* The detector's trip is the last rise of zc in phase B, because zc can still be high from
* phase A when SW2 closes. Phase A is SW1's own conduction, between its gate's crossings of
* VIN/2, since the current still rises for the drivers' delay after hs_on falls. Energies run
* from this pulse's start to the next one's.
let half_vin = 0.5*v(vin)[length(time)-1]
meas tran tg1_on when v(xps.g1)=$&half_vin fall=1 td=$&ta2
meas tran tg1_off when v(xps.g1)=$&half_vin rise=1 td=$&tg1_on
meas tran tg2 when v(xps.g2)=$&half_vin fall=1 td=$&tc2
meas tran tdone2 when v(pulse_done)=0.5 rise=1 td=$&tg2
meas tran tstrobe2 when v(strobe)=0.5 rise=1 td=$&tg2
meas tran ioff2 find i(Vil) at=$&tg2
let mid_a = (tg1_on + tg1_off)/2
let mid_b = (tc2 + tg2)/2
meas tran il_a find i(Vil) at=$&mid_a
meas tran lx_a find v(lx) at=$&mid_a
meas tran il_b find i(Vil) at=$&mid_b
meas tran lx_b find v(lx) at=$&mid_b
meas tran charge_a integ i(Vil) from=$&tg1_on to=$&tg1_off
let p_vin = -v(vin)*i(Vin)
let p_vlogic = -v(vlogic)*i(Vlog)
meas tran e_vin integ p_vin from=$&ta2 to=$&ta3
meas tran e_vlogic integ p_vlogic from=$&ta2 to=$&ta3
let model_ton_ns = (tg1_off - tg1_on)*1e9
let model_ioff_ua = ioff2*1e6
let model_done_ns = (tdone2 - tg2)*1e9
let model_strobe_ns = (tstrobe2 - tg2)*1e9
let model_rsw1_ohm = (half_vin*2 - lx_a)/il_a
let model_rsw2_ohm = -lx_b/il_b
let model_charge_a_nc = charge_a*1e9
let model_e_vin_pj = e_vin*1e12
let model_e_vlogic_pj = e_vlogic*1e12
let model_window_ns = (ta3 - ta2)*1e9
foreach figure model_ton_ns model_ioff_ua model_done_ns model_strobe_ns model_rsw1_ohm model_rsw2_ohm model_charge_a_nc model_e_vin_pj model_e_vlogic_pj model_window_ns
  print $figure
end

* The trip current and the loop delay exist only where zc fell in this pulse's phase B.
let model_tripped = 0
let zc_low = (time ge tc2) * (time le tb2) * (v(zc) lt 0.5)
if vecmax(zc_low) > 0
  let model_tripped = 1
  meas tran tzc2 when v(zc)=0.5 rise=last from=$&tc2 to=$&tb2
  meas tran izc2 find i(Vil) at=$&tzc2
  let model_izc_ua = izc2*1e6
  let model_loop_ns = (tg2 - tzc2)*1e9
  print model_izc_ua
  print model_loop_ns
end
print model_tripped

* TIME POINTS FROM PULSE START TO PULSE DONE
foreach edge 1 2 3
  meas tran tpa when v(hs_on)=0.5 rise=$edge td=3.1u
  meas tran tpz when v(pulse_done)=0.5 rise=1 td=$&tpa
  let inside = (time ge tpa) * (time le tpz)
  let pulse_points = mean(inside) * length(time)
  print pulse_points
end
rusage trantime tranpoints
wrdata ontime.txt i(Vil) v(hs_on) v(ls_on) v(lx) v(zcd_en) v(pulse_done) v(strobe)
.endc
.end
