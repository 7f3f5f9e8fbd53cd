latch flip: calibration pulses that open SW2 at programmed inductor currents, and the polarity latch's reading of each
* The control block stops at each phase B and sets the time at which zc rises, by bisection on
* the latch's reading of the pulse before, so the openings close in on the flip point.

* SUPPLIES
* Both rails ramp up from zero, so the operating point is that of the unpowered circuit.
Vin vin_src 0 pwl(0 0 0.5u {vdd})
Vsense_in vin_src vin 0
Vlog vlogic 0 pwl(0 0 0.5u {vlogic})

* STATIC INPUTS
* EN first, then run and cal_mode once the bias has settled, as the logic releases them.
Ven en_s 0 pwl(0 0 1u 0 1.002u {vlogic})
Vrun run_s 0 pwl(0 0 5u 0 5.002u {vlogic})
Ren en_s en 1k
Rrun run_s run 1k
Rmode run_s cal_mode 1k
Rcmp cmp_low vlogic 1k
Cen en 0 0.5p
Crun run 0 0.5p
Cmode cal_mode 0 0.5p
* mid trim code
Rt4 trim4 vlogic 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* CALIBRATION PULSES AND DETECTOR OUTPUT
* cal_pulse as the logic gives it, one a microsecond. zc is set for each pulse by the control
* block and starts far in the future.
Vpulse pulse_s 0 pulse(0 {vlogic} 6u 1n 1n 500n 1u)
Rpulse pulse_s cal_pulse 1k
Cpulse cal_pulse 0 0.5p
Vzc zc_s 0 pulse(0 {vlogic} 1 1n 1n 50n 2)
Rzc zc_s zc 1k
Czc zc 0 10f

* VREF as the SoC gives it, for the on-time comparator
Vref_src vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p

* CELLS UNDER TEST
* The detector is here for its load on LX and on the bias. Its output goes nowhere.
XB vin vlogic 0 en ibias_cmp ibias_zcd ibias_seq bias_ok bias
XZ vin vlogic 0 ibias_zcd lx zcd_en trim4 trim3 trim2 trim1 trim0 zc_detector zcd
XSQ vin vlogic 0 ibias_seq lx vref run cmp_low zc cal_mode cal_pulse sw2_off sample hs_on ls_on zcd_en strobe pulse_done timeout trip sequencer
XPS vin vlogic 0 lx out en hs_on ls_on sw2_off sample trip power_stage
XL vin vlogic 0 lx strobe cal_mode late polarity_latch
XPcmp ibias_cmp ibias_cmp vin vin sg13_hv_pmos w=2u l=4u
Cdet zc_detector 0 3f
Cok bias_ok 0 5f
Cdone pulse_done 0 5f
Ctmo timeout 0 5f
Clate late 0 10f

* INDUCTOR AND HELD OUTPUT
Vsense_l lx lx_coil 0
L1 lx_coil coil_dcr 100u
Rdcr coil_dcr out 4
Cout out 0 100n
Rhold out hold 1
Vhold hold 0 0.6
Xpad_lx lx bondpad
Cboard_lx lx 0 1p

.param pulses=12 earliest=150n latest=550n
.csparam pulse_count={pulses}
.csparam first_open={earliest}
.csparam last_open={latest}
.csparam half_rail={vlogic/2}
.csparam rail={vlogic}
.options method=gear reltol=1e-4 klu
.tran 1n 20u 5.9u 2n

.control
set saved = ( v(vin) i(vsense_l) v(xps.g2) v(strobe) v(late) v(vlogic) v(ls_on) )
stop after 300000
stop when v(ls_on) > $&half_rail
save $saved
let next_stop = 3 + $#saved
let earliest = first_open
let latest = last_open
let pulse = 0
run
delete 2

* ONE PULSE A CLOCK
* Each stop at ls_on rising sets zc for that pulse. The latch is read 300 ns after zc, long
* after SW2 has opened, and a late reading moves the next opening earlier.
while pulse < pulse_count
  if v(ls_on)[length(time)-1] < half_rail
    echo latch_flip: phase B of pulse $&pulse never started
    quit 1
  end
  let delay = 0.5*(earliest + latest)
  let zc_time = time[length(time)-1] + delay
  alter @vzc[pulse] = [ 0 $&rail $&zc_time 1n 1n 50n 2 ]
  let read_time = zc_time + 300n
  stop when time > $&read_time
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  if v(late)[length(time)-1] > half_rail
    let latest = delay
  else
    let earliest = delay
  end
  let pulse = pulse + 1
  if pulse < pulse_count
    stop when v(ls_on) > $&half_rail
    resume
    delete $&next_stop
    let next_stop = next_stop + 1
  end
end

rusage trantime tranpoints
let vin = v(vin)
let il = i(vsense_l)
let sw2g = v(xps.g2)
let strobe = v(strobe)
let late = v(late)
let vlogic = v(vlogic)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vin il sw2g strobe late vlogic
.endc
.end
