taubuck regulation: enable, calibration and bursts into a resistive or current load
.include spice/taubuck.spice
.include benches/board.spice
.param rload=1e12 iload=0 bursts=3 tstop=400u

* The point budget only stops a runaway run. The longest record, at 40 uA, takes about 80,000.
.param points=150000

* OUT starts where the 15 calibration pulses of about 3.6 mV, less what the load takes over the
* 28 us from EN to the end of calibration, leave it just under VREF. No soft start is then
* needed, and the bursts after calibration are regulation's own.
.param load_amps={iload + 0.6/rload}
.param precharge={0.598 - 15*3.6m + load_amps*28u/100n}

Rload out load_return {rload}
Vsense_load load_return 0 0
Iload out 0 {iload}

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run ends once the bursts after calibration are recorded. The point budget only guards
* against a runaway run, and tstop is never reached.
* ngspice cuts trtol to 1 once an XSPICE device is present, which nearly doubles the points
* of each pulse; xtrtol restores the usual truncation tolerance.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam burst_count={bursts}
.csparam load_current={iload}
.csparam clock_high={vlogic}
* At tt the operating point of the unpowered circuit with OUT precharged fails, and ngspice's
* transient fallback then drops .ic, so OUT started at 0.43 V. The run starts from the
* unpowered state instead (uic): every node at zero, as the supplies are at t=0, and OUT and the
* output capacitor at the precharge.
.tran 1n {tstop} 0 2n uic

.control
set saved = ( v(out) v(vref) v(vin) v(vlogic) i(vsense_in) i(vsense_logic) i(vsense_l) i(vsense_load) v(xdut.hs_on) v(xdut.xpower.g1) v(xdut.xpower.g2) v(en) v(cal_done) )

* BUDGET AND CALIBRATION
* Stops 1 and 2 come before the saves, so that the stops set below get the numbers that follow
* the saved vectors.
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* BURSTS AFTER CALIBRATION
* A burst starts with a pulse more than 3 us after the one before it, as the post counts them.
* The last calibration pulse starts about one clock before cal_done.
let recording = 0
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
    if seen < burst_count
      stop when v(xdut.hs_on) < 0.5
      resume
      delete $&next_stop
      let next_stop = next_stop + 1
      if v(xdut.hs_on)[length(time)-1] > 0.5
        let recording = 0
      end
    else
      * the last burst's pulses and the valley after them
      let tail = pulse_start + 2e-6
      stop when time > $&tail
      resume
      let recording = 0
    end
  end
end

rusage trantime tranpoints
let pin = v(vin)*i(vsense_in) + v(vlogic)*i(vsense_logic)
let pout = v(out)*(i(vsense_load) + $&load_current)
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
wrdata waves.txt out vref vin pin pout il hs sw1g sw2g en done
.endc
.end
