taubuck detector_stuck: the detector output held low after calibration, so phase B ends at the timeout
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0.55
.param points=80000 tstop=200u

Rload out load_return 6.5k
Vsense_load load_return 0 0

* DETECTOR HELD LOW
* A switch to ground on zc, closed by vstuck once cal_done has risen.
Vstuck stuck 0 pwl(0 0 1 0)
Sstuck xdut.zc 0 stuck 0 stuck_switch
.model stuck_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.options method=gear reltol=1e-4 klu xtrtol=7
.csparam point_budget={points}
.tran 1n {tstop} 0 2n uic

.control
set saved = ( v(out) v(vin) i(vsense_l) v(xdut.hs_on) v(xdut.xpower.g2) v(stuck) v(cal_done) )

* BUDGET AND CALIBRATION
stop after $&point_budget
stop when v(cal_done) > 0.5
save $saved
let next_stop = 3 + $#saved
run

* FIRST PULSE WITH THE DETECTOR HELD
if v(cal_done)[length(time)-1] > 0.5
  delete 2
  let held_at = time[length(time)-1]
  let held_end = held_at + 1n
  alter @vstuck[pwl] = [ 0 0 $&held_at 0 $&held_end 1 ]
  stop when v(xdut.hs_on) > 0.5
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  let tail = time[length(time)-1] + 5e-6
  stop when time > $&tail
  resume
end

rusage trantime tranpoints
let out = v(out)
let vin = v(vin)
let il = i(vsense_l)
let hs = v(xdut.hs_on)
let sw2g = v(xdut.xpower.g2)
let stuck = v(stuck)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out vin il hs sw2g stuck
.endc
.end
