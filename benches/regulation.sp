taubuck regulation: enable, calibration and bursts into a resistive or current load
.include spice/taubuck.spice
.include benches/board.spice
* light loads burst slowly, so their record is longer
.param rload=1e12 iload=0 tstop={iload > 0 && iload < 60u ? 170u : 110u} points=20000

Rload out load_return {rload}
Vsense_load load_return 0 0
Iload out 0 {iload}

* Larger steps lose convergence at the first edge after a quiet stretch, hence the 2 ns cap.
* The run is bounded by a count of time points, about the 8 CPU minutes a run that the plan
* allows; make raises the count for the full record.
.options method=gear reltol=1e-4
.csparam point_budget={points}
.csparam load_current={iload}
.tran 1n {tstop} 0 2n

.control
stop after $&point_budget
save v(out) v(vref) v(vin) v(vlogic) i(vsense_in) i(vsense_logic) i(vsense_l) i(vsense_load)
+ v(xdut.hs_on) v(xdut.xpower.g1) v(xdut.xpower.g2) v(en) v(cal_done)
run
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
