taubuck idle: no-load VIN current over whole pulse periods, the 150 uA load taken off once OUT falls back past VREF after a burst
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0.5
Iload out 0 150u

* With no load a single pulse comes about every 300 us. The 150 uA load stays on through
* calibration and one comparator-led burst, and comes off as OUT falls back through VREF + 1 mV,
* so the first no-load burst follows about 0.1 ms later. Two no-load bursts then give one whole
* period in about 0.47 ms and 290,000 points. The point budget only guards against a runaway run.
* full_length=1 takes the load off at the first pulse after calibration instead, while that burst
* is still running: OUT then ends some 16 mV above VREF, the first no-load burst comes at about
* 1.4 ms and the run needs about 900,000 points (make idle).
.param bursts=2 points=400000 tstop=5m full_length=0

* ngspice cuts trtol to 1 once an XSPICE device is present, which nearly doubles the points
* of each pulse; xtrtol restores the usual truncation tolerance.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam burst_count={bursts}
.csparam full_length={full_length}
.csparam clock_high={vlogic}
.csparam logic_high={vlogic}
* Started from the unpowered state (uic) with OUT and the output capacitor at the precharge,
* because a failed operating point drops .ic, as it does in the regulation deck at tt.
.tran 1n {tstop} 0 2n uic

.control
set saved = ( v(out) v(vref) v(vin) i(vsense_in) v(xdut.hs_on) v(xdut.xpower.g2) v(xdut.cmp_low) v(en) v(cal_done) )

* BUDGET AND CALIBRATION
* Stops 1 and 2 come before the saves, so that the stops set below get the numbers that follow
* the saved vectors.
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* CLOCK STOPPED AFTER CALIBRATION
let recording = 0
let t_off = 1
if v(cal_done)[length(time)-1] > 0.5
  let periods = floor((time[length(time)-1] - 0.3e-6)/1e-6) + 1
  alter @vclk[pulse] = [ 0 $&clock_high 0.3u 5n 5n 495n 1u $&periods ]
  delete 2
  let recording = 1
end

* LOAD OFF AT THE FIRST PULSE AFTER CALIBRATION
if recording > 0 and full_length > 0
  let recording = 0
  stop when v(xdut.hs_on) > 0.5
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  if v(xdut.hs_on)[length(time)-1] > 0.5
    let recording = 1
  end
end

* FIRST BURST THAT THE COMPARATOR STARTS
* A pulse more than 3 us after the one before it starts a burst, as the post counts them.
if recording > 0 and full_length = 0
  let last_start = time[length(time)-1]
  let waiting = 1
  while waiting > 0
    let waiting = 0
    stop when v(xdut.hs_on) > 0.5
    resume
    delete $&next_stop
    let next_stop = next_stop + 1
    if v(xdut.hs_on)[length(time)-1] > 0.5
      let pulse_start = time[length(time)-1]
      if pulse_start - last_start < 3e-6
        let waiting = 1
      end
      let last_start = pulse_start
      stop when v(xdut.hs_on) < 0.5
      resume
      delete $&next_stop
      let next_stop = next_stop + 1
    else
      let recording = 0
    end
  end
end

* LOAD OFF AS OUT FALLS BACK THROUGH VREF + 1 MV
* The comparator must read OUT above VREF at that point, or else the burst is still running and
* the load stays on until OUT falls through the level again.
if recording > 0 and full_length = 0
  let level = v(vref)[length(time)-1] + 1e-3
  let waiting = 1
  while waiting > 0
    let waiting = 0
    stop when v(out) > $&level
    resume
    delete $&next_stop
    let next_stop = next_stop + 1
    if v(out)[length(time)-1] > level
      stop when v(out) < $&level
      resume
      delete $&next_stop
      let next_stop = next_stop + 1
      if v(out)[length(time)-1] > level
        let recording = 0
      else
        if v(xdut.cmp_low)[length(time)-1] > logic_high/2
          let waiting = 1
        end
      end
    else
      let recording = 0
    end
  end
end

* LOAD OFF
if recording > 0
  alter iload dc=0
  let t_off = time[length(time)-1]
  let last_start = t_off
  let seen = 0
end

* NO-LOAD BURSTS
while recording > 0
  stop when v(xdut.hs_on) < 0.5
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  if v(xdut.hs_on)[length(time)-1] > 0.5
    let recording = 0
  else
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
      if seen >= burst_count
        let tail = pulse_start + 2e-6
        stop when time > $&tail
        resume
        let recording = 0
      end
    end
  end
end

rusage trantime tranpoints
let out = v(out)
let iin = i(vsense_in)
let vin = v(vin)
let hs = v(xdut.hs_on)
let sw2g = v(xdut.xpower.g2)
let en = v(en)
let done = v(cal_done)
* load current at each point, 150 uA throughout when the load never came off
let iload = 150e-6 * (time le t_off)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out iin vin hs sw2g en done iload
.endc
.end
