taubuck en_drop: EN dropped in phase A, in phase B or during calibration
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0.55
.param case=1 points=60000 tstop=60u

Rload out load_return 6.5k
Vsense_load load_return 0 0

* Case 1 drops EN 20 ns into phase A of the first pulse, case 2 100 ns into phase B of the first
* pulse, case 3 5.5 us after calibration has started. The run goes on for 5 us after the drop.
.options method=gear reltol=5e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam drop_case={case}
.csparam clock_high={vlogic}
.tran 1n {tstop} 0 2n

.control
set saved = ( v(out) v(vin) v(en) v(xdut.hs_on) v(xdut.ls_on) v(xdut.cal_mode) v(xdut.xpower.g1) v(xdut.xpower.g2) )

* BUDGET AND THE MOMENT OF THE DROP
stop after $&point_budget
if drop_case eq 1
  stop when v(xdut.hs_on) > 0.5
  let delay = 20e-9
end
if drop_case eq 2
  stop when v(xdut.ls_on) > 0.5
  let delay = 100e-9
end
if drop_case eq 3
  stop when v(xdut.cal_mode) > 0.5
  let delay = 5.5e-6
end
save $saved
let next_stop = 3 + $#saved
run

* DROP
let dropped = 0
if length(time) < point_budget
  delete 2
  let drop_at = time[length(time)-1] + delay
  stop when time > $&drop_at
  resume
  delete $&next_stop
  let next_stop = next_stop + 1
  let drop_at = time[length(time)-1]
  let fall_end = drop_at + 5e-9
  alter @ven[pwl] = [ 0 0 1.5u 0 1.505u $&clock_high $&drop_at $&clock_high $&fall_end 0 ]
  let tail = drop_at + 5e-6
  stop when time > $&tail
  resume
  let dropped = 1
end

rusage trantime tranpoints
let out = v(out)
let vin = v(vin)
let en = v(en)
let sw1g = v(xdut.xpower.g1)
let sw2g = v(xdut.xpower.g2)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out vin en sw1g sw2g
.endc
.end
