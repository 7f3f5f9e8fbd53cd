taubuck idle: no-load VIN current, the 150 uA load taken off at the first pulse after calibration
.include spice/taubuck.spice
.include benches/board.spice

Iload out 0 150u
.param points=20000

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run is bounded by a count of time points, counted from its start.
.options method=gear reltol=1e-4
.csparam point_budget={points}
.tran 1n 150u 0 2n

.control
save v(vin) i(vsense_in) v(xdut.hs_on) v(xdut.xpower.g2) v(en) v(cal_done)
stop after $&point_budget
stop when v(cal_done) > 0.5
run
* a stop on the budget ends the run: the budget breakpoint does not fire twice
if length(time) < point_budget
  delete 2
  stop when v(xdut.hs_on) > 0.5
  resume
  if length(time) < point_budget
    * the first pulse after calibration: the load comes off and the run goes on to its end
    alter iload dc=0
    delete 3
    resume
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
