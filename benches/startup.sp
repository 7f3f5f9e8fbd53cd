taubuck startup: enable to calibration done from a 0.5 V precharge at 150 uA
.include spice/taubuck.spice
.include benches/board.spice
.param tstop=90u points=20000

Iload out 0 150u

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run is bounded by a count of time points, about the 8 CPU minutes a run that the plan
* allows; make raises the count for the full record.
.options method=gear reltol=1e-4
.csparam point_budget={points}
.tran 1n {tstop} 0 2n

.control
stop after $&point_budget
save v(out) v(vref) v(vin) i(vsense_l) v(xdut.hs_on) v(xdut.xpower.g2) v(en) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
run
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
