sequencer and power stage on-time bench
* SUPPLIES AND BIAS
Vin vin 0 {vdd}
Vlog vlogic 0 {vlogic}
Iib ibias 0 100n

* STIMULI
* Regulation pulses until 1.2 us, then calibration edges at 1.8 and 2.8 us, the second held high for 800 ns.
* From 3.7 us the zero-crossing input is held low, so the pulse fired at 3.8 us ends by timeout.
Ven en_s 0 pwl(0 0 50n 0 52n {vlogic})
Vcmp cmp_s 0 pwl(0 {vlogic} 1.2u {vlogic} 1.202u 0)
Vcal calm_s 0 pwl(0 0 1.75u 0 1.752u {vlogic})
Vcp calp_s 0 pwl(0 0 1.8u 0 1.802u {vlogic} 2.3u {vlogic} 2.302u 0 2.8u 0 2.802u {vlogic} 3.6u {vlogic} 3.602u 0
+ 3.8u 0 3.802u {vlogic} 4.3u {vlogic} 4.302u 0)
Rin1 en_s en 1k
Rin2 cmp_s cmp_low 1k
Rin3 calm_s cal_mode 1k
Rin4 calp_s cal_pulse 1k
Bzc zc_s 0 V = {vlogic} * u(20e-6 - i(Vil)) * u(3.7e-6 - time)
Rin5 zc_s zc 1k

* CELLS UNDER TEST
XSQ vlogic 0 ibias lx en cmp_low zc cal_mode cal_pulse sw2_off hs_on ls_on zcd_en strobe pulse_done timeout sequencer
XPS vin vlogic 0 lx out en hs_on ls_on sw2_off power_stage

* INDUCTOR, OUTPUT AND LOADS
L1 lx nl 100u
Rdcr nl nm 4
Vil nm out 0
Cout out 0 100n
Rload out 0 6.5k
Clx lx 0 1p
Czcd zcd_en 0 5f
Cstb strobe 0 5f
Cdone pulse_done 0 5f
Ctmo timeout 0 5f
.ic v(out)=0.6

* OVERLAP MONITOR
Bsh shoot_s 0 V = u({vdd} - 0.4 - v(xps.g1)) * u(v(xps.g2) - 0.4)

.tran 0.2n 8u
.option reltol=1e-3
.control
run
let vh = v(vlogic)[0]/2
let vm = v(vin)[0]/2
meas tran ipk1 max i(Vil) from=0 to=1u
meas tran ipk2 max i(Vil) from=1.8u to=2.7u
meas tran ton1 trig v(hs_on) val=vh rise=1 targ v(hs_on) val=vh fall=1
meas tran tsw1 trig v(xps.g1) val=vm fall=1 targ v(xps.g1) val=vm rise=1
meas tran dab trig v(xps.g1) val=vm rise=1 targ v(xps.g2) val=vm rise=1
meas tran dca trig v(xps.gd) val=vm fall=2 targ v(xps.g1) val=vm fall=2
meas tran tdmp trig v(xps.g2) val=vm fall=1 td=1.8u targ v(xps.gd) val=vm rise=1 td=1.8u
meas tran tstd trig v(sw2_off) val=vh rise=1 td=1.8u targ v(strobe) val=vh rise=1 td=1.8u
meas tran tstw trig v(strobe) val=vh rise=1 targ v(strobe) val=vh fall=1
meas tran twait trig v(pulse_done) val=vh rise=1 targ v(hs_on) val=vh rise=2
meas tran tdone trig v(cal_pulse) val=vh rise=1 td=1.7u targ v(pulse_done) val=vh rise=1 td=1.8u
meas tran ncal integ v(hs_on) from=1.8u to=3.7u
meas tran ttmo trig v(ls_on) val=vh rise=1 td=3.8u targ v(ls_on) val=vh fall=1 td=3.8u
meas tran shmax max v(shoot_s) from=60n to=8u
meas tran iin avg i(Vin) from=0 to=1.2u
meas tran ilog avg i(Vlog) from=0 to=1.2u
let ipk_ma = ipk1*1e3
let ipk_cal_ma = ipk2*1e3
let ton_ns = ton1*1e9
let tsw1_ns = tsw1*1e9
let dead_ab_ns = dab*1e9
let dead_ca_ns = dca*1e9
let tdamp_ns = tdmp*1e9
let strobe_delay_ns = tstd*1e9
let strobe_ns = tstw*1e9
let wait_ns = twait*1e9
let t_done_ns = tdone*1e9
let cal_pulses = ncal/(v(vlogic)[0]*ton1)
let timeout_ns = ttmo*1e9
let shoot = shmax
let iin_ua = -iin*1e6
let ilogic_ua = -ilog*1e6
print ipk_ma ipk_cal_ma ton_ns tsw1_ns dead_ab_ns dead_ca_ns tdamp_ns strobe_delay_ns strobe_ns
print wait_ns t_done_ns cal_pulses shoot iin_ua ilogic_ua
print timeout_ns
rusage totiter time
.endc
.end
