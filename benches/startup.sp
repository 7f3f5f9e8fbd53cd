taubuck startup: enable to calibration done from a 0.5 V precharge at 150 uA, and the first pulses after it
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0.5
.param pulses=3 points=100000 tstop=400u iload=150u

Iload out 0 {iload}

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run ends once the first pulses after calibration have opened SW2. The point budget only
* guards against a runaway run.
* ngspice cuts trtol to 1 once an XSPICE device is present, which nearly doubles the points
* of each pulse; xtrtol restores the usual truncation tolerance.
* reltol 2e-4 completes at every corner and VIN end: at 5e-4 the runs at tt and ff_hot, 3.3 V
* stop with timestep too small at the on-time comparator's trip in calibration (14.5 and
* 23.4 us), and at 1e-4 the run at ff_hot, 2.0 V stops at 32.3 us.
.options method=gear reltol=2e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam pulse_count={pulses}
.csparam clock_high={vlogic}
* Started from the unpowered state (uic) with OUT and the output capacitor at the precharge,
* because a failed operating point drops .ic, as it did for a 0.6 V precharge at tt.
.tran 1n {tstop} 0 2n uic

.control
set saved = ( v(out) v(vin) i(vsense_l) v(xdut.hs_on) v(xdut.xpower.g2) v(en) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) )

* BUDGET AND CALIBRATION
* Stops 1 and 2 come before the saves, so that the stops set below get the numbers that follow
* the saved vectors.
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* FIRST PULSES AFTER CALIBRATION
* Each is recorded until 1 us after its start, past SW2's opening.
let recording = 0
if v(cal_done)[length(time)-1] > 0.5
  let periods = floor((time[length(time)-1] - 0.3e-6)/1e-6) + 1
  alter @vclk[pulse] = [ 0 $&clock_high 0.3u 5n 5n 495n 1u $&periods ]
  delete 2
  let seen = 0
  let recording = 1
end
while recording > 0
  stop when v(xdut.hs_on) > 0.5
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  let recording = 0
  if v(xdut.hs_on)[length(time)-1] > 0.5
    let seen = seen + 1
    let tail = time[length(time)-1] + 1e-6
    stop when time > $&tail
    resume
    delete $&next_stop
    let next_stop = next_stop + 1
    * the stop compares with tail as printed to six digits, hence the 10 ns slack
    if seen < pulse_count and time[length(time)-1] > tail - 10e-9
      let recording = 1
    end
  end
end

rusage trantime tranpoints
let out = v(out)
let vin = v(vin)
let il = i(vsense_l)
let hs = v(xdut.hs_on)
let sw2g = v(xdut.xpower.g2)
let en = v(en)
let done = v(cal_done)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out vin il hs sw2g en done trim0 trim1 trim2 trim3 trim4
.endc
.end
