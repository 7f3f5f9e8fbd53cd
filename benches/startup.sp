taubuck startup: enable to calibration done from a 0.5 V precharge at 150 uA
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0.5
.param bursts=1 points=150000 tstop=400u iload=150u

Iload out 0 {iload}

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run ends once OUT has reached VREF after calibration and the bursts after that are
* recorded. The point budget only guards against a runaway run.
* ngspice cuts trtol to 1 once an XSPICE device is present, which nearly doubles the points
* of each pulse; xtrtol restores the usual truncation tolerance.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam burst_count={bursts}
.csparam clock_high={vlogic}
* Started from the unpowered state (uic) with OUT and the output capacitor at the precharge,
* because a failed operating point drops .ic, as it did for a 0.6 V precharge at tt.
.tran 1n {tstop} 0 2n uic

.control
set saved = ( v(out) v(vref) v(vin) i(vsense_l) v(xdut.hs_on) v(xdut.xpower.g2) v(en) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) )

* BUDGET AND CALIBRATION
* Stops 1 and 2 come before the saves, so that the stops set below get the numbers that follow
* the saved vectors.
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* OUTPUT BACK AT VREF
let recording = 0
if v(cal_done)[length(time)-1] > 0.5
  let periods = floor((time[length(time)-1] - 0.3e-6)/1e-6) + 1
  alter @vclk[pulse] = [ 0 $&clock_high 0.3u 5n 5n 495n 1u $&periods ]
  delete 2
  stop when v(out) > 0.6
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  if v(out)[length(time)-1] > 0.6
    let last_start = time[length(time)-1]
    let seen = 0
    let recording = 1
  end
end

* BURSTS AFTER THAT
* A burst starts with a pulse more than 3 us after the one before it, as the post counts them.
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
      let tail = pulse_start + 2e-6
      stop when time > $&tail
      resume
      let recording = 0
    end
  end
end

rusage trantime tranpoints
let out = v(out)
let vref = v(vref)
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
wrdata waves.txt out vref vin il hs sw2g en done trim0 trim1 trim2 trim3 trim4
.endc
.end
