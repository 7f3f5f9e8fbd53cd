taubuck regulation: enable, calibration and bursts into a resistive or current load, then load steps
.include spice/taubuck.spice
.include benches/board.spice
.param rload=1e12 iload=0 bursts=3 tstop=400u load_steps=0 load_high=150u load_low=40u

* The point budget only stops a runaway run. The longest record, with the load steps at
* ss_cold and 2.0 V, takes about 130,000.
.param points=180000

* OUT starts where the 15 calibration pulses of about 3.6 mV, less what the load takes over the
* 28 us from EN to the end of calibration, leave it just under VREF. No soft start is then
* needed, and the bursts after calibration are regulation's own.
.param load_amps={iload + 0.6/rload}
.param precharge={0.598 - 15*3.6m + load_amps*28u/100n}

Rload out load_return {rload}
Vsense_load load_return 0 0
Iload out 0 {iload}

* LOAD STEPS
* With load_steps=1 this source sits beside the resistor and is stepped by the control script
* once the bursts into the resistor are recorded: the total load goes to load_high, then to
* load_low. With 6.5 kohm the second level has the source returning about 52 uA into OUT.
Vsense_step out step_node 0
Istep step_node 0 pulse(0 0 1 1u 1u 1 2)

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run ends once the bursts after calibration are recorded. The point budget only guards
* against a runaway run, and tstop is never reached.
* ngspice cuts trtol to 1 once an XSPICE device is present, which nearly doubles the points
* of each pulse; xtrtol restores the usual truncation tolerance.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam burst_count={bursts}
.csparam load_current={iload}
.csparam load_steps={load_steps}
.csparam step_high={load_high - load_amps}
.csparam step_low={load_low - load_amps}
.csparam clock_high={vlogic}
* At tt the operating point of the unpowered circuit with OUT precharged fails, and ngspice's
* transient fallback then drops .ic, so OUT started at 0.43 V. The run starts from the
* unpowered state instead (uic): every node at zero, as the supplies are at t=0, and OUT and the
* output capacitor at the precharge.
.tran 1n {tstop} 0 2n uic

.control
set saved = ( v(out) v(vref) v(vin) v(vlogic) i(vsense_in) i(vsense_logic) i(vsense_l) i(vsense_load) i(vsense_step) v(xdut.hs_on) v(xdut.xpower.g1) v(xdut.xpower.g2) v(en) v(cal_done) )

* BUDGET AND CALIBRATION
* Stops 1 and 2 come before the saves, so that the stops set below get the numbers that follow
* the saved vectors.
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* BURSTS AFTER CALIBRATION, THEN AT EACH LOAD LEVEL
* A burst starts with a pulse more than 3 us after the one before it, as the post counts them.
* The last calibration pulse starts about one clock before cal_done. Each level ends 2 us after
* the start of its last burst, which holds that burst's valley, and the next step starts there.
let recording = 0
let level = 0
let wanted = burst_count
if v(cal_done)[length(time)-1] > 0.5
  let periods = floor((time[length(time)-1] - 0.3e-6)/1e-6) + 1
  alter @vclk[pulse] = [ 0 $&clock_high 0.3u 5n 5n 495n 1u $&periods ]
  delete 2
  let last_start = time[length(time)-1] - 0.9e-6
  let seen = 0
  let recording = 1
end
while recording > 0
  stop when v(xdut.hs_on) > 0.5
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  if v(xdut.hs_on)[length(time)-1] < 0.5
    let recording = 0
  else
    let pulse_start = time[length(time)-1]
    if pulse_start - last_start > 3e-6
      let seen = seen + 1
    end
    let last_start = pulse_start
    if seen < wanted
      stop when v(xdut.hs_on) < 0.5
      resume
      delete $&next_stop
      let next_stop = next_stop + 1
      if v(xdut.hs_on)[length(time)-1] > 0.5
        let recording = 0
      end
    else
      let tail = pulse_start + 2e-6
      stop when time > $&tail
      resume
      delete $&next_stop
      let next_stop = next_stop + 1
      * the stop compares with tail as printed to six digits, hence the 10 ns slack
      if time[length(time)-1] < tail - 10e-9
        let recording = 0
      else
        if level < 2 * load_steps
          let level = level + 1
          let step_at = time[length(time)-1] + 10e-9
          if level eq 1
            alter @istep[pulse] = [ 0 $&step_high $&step_at 1u 1u 1 2 ]
          else
            alter @istep[pulse] = [ $&step_high $&step_low $&step_at 1u 1u 1 2 ]
          end
          let seen = 0
          let wanted = 2
        else
          let recording = 0
        end
      end
    end
  end
end

rusage trantime tranpoints
let pin = v(vin)*i(vsense_in) + v(vlogic)*i(vsense_logic)
let pout = v(out)*(i(vsense_load) + i(vsense_step) + $&load_current)
let istep = i(vsense_step)
let out = v(out)
let vref = v(vref)
let vin = v(vin)
let il = i(vsense_l)
let hs = v(xdut.hs_on)
let sw1g = v(xdut.xpower.g1)
let sw2g = v(xdut.xpower.g2)
let en = v(en)
let done = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out vref vin pin pout il hs sw1g sw2g en done istep
.endc
.end
