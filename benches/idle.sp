taubuck idle: no-load VIN current over whole pulse periods, the 150 uA load taken off at the first pulse after calibration
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0.5
Iload out 0 150u

* With no load a pulse comes about every 350 us, so the record of two no-load bursts is about
* 1 ms long and needs some 600,000 time points at the 2 ns cap. Sign-off bounds the run at 30,000
* points, and make idle lifts the bound.
.param bursts=2 points=30000 tstop=2m

* ngspice cuts trtol to 1 once an XSPICE device is present, which nearly doubles the points
* of each pulse; xtrtol restores the usual truncation tolerance.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam burst_count={bursts}
.csparam clock_high={vlogic}
.tran 1n {tstop} 0 2n

.control
set saved = ( v(vin) i(vsense_in) v(xdut.hs_on) v(xdut.xpower.g2) v(en) v(cal_done) )

* BUDGET AND CALIBRATION
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* LOAD OFF AT THE FIRST PULSE AFTER CALIBRATION
let recording = 0
if v(cal_done)[length(time)-1] > 0.5
  let periods = floor((time[length(time)-1] - 0.3e-6)/1e-6) + 1
  alter @vclk[pulse] = [ 0 $&clock_high 0.3u 5n 5n 495n 1u $&periods ]
  delete 2
  stop when v(xdut.hs_on) > 0.5
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  if v(xdut.hs_on)[length(time)-1] > 0.5
    alter iload dc=0
    let last_start = time[length(time)-1]
    let seen = 0
    let recording = 1
  end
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
let iin = i(vsense_in)
let vin = v(vin)
let hs = v(xdut.hs_on)
let sw2g = v(xdut.xpower.g2)
let en = v(en)
let done = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iin vin hs sw2g en done
.endc
.end
