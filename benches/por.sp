taubuck por: VLOGIC ramped slowly from zero with EN tied to it, up to the first pulse
.include spice/taubuck.spice
.include benches/board.spice
.param precharge=0
.param ramp=20u points=30000 tstop=60u

Rload out load_return 6.5k
Vsense_load load_return 0 0

.options method=gear reltol=5e-4 klu xtrtol=7
.csparam point_budget={points}
.csparam ramp_time={ramp}
.csparam logic_high={vlogic}
.tran 1n {tstop} 0 2n

.control
* VIN is up after 1 us as on the board, while VLOGIC and EN rise together over the ramp.
alter @vlogic_src[pwl] = [ 0 0 $&ramp_time $&logic_high ]
alter @ven[pwl] = [ 0 0 $&ramp_time $&logic_high ]
set saved = ( v(vlogic) v(vin) v(en) v(xdut.en_i) v(xdut.hs_on) v(xdut.xpower.g1) v(xdut.xpower.g2) v(cal_done) )

* BUDGET AND THE FIRST PULSE
stop after $&point_budget
stop when v(xdut.hs_on) > 0.6
save $saved
run
if length(time) < point_budget
  delete 2
  let tail = time[length(time)-1] + 1e-6
  stop when time > $&tail
  resume
end

rusage trantime tranpoints
let vlogic = v(vlogic)
let vin = v(vin)
let en_i = v(xdut.en_i)
let hs = v(xdut.hs_on)
let sw1g = v(xdut.xpower.g1)
let sw2g = v(xdut.xpower.g2)
let done = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vlogic vin en_i hs sw1g sw2g done
.endc
.end
