pulse rails: internal nodes of the power stage and the sequencer over the first pulse, against ground and their own rails
* SUPPLIES
* Both rails ramp up from zero, so the operating point is that of the unpowered circuit.
Vin vin 0 pwl(0 0 0.5u {vdd})
Vlog vlogic 0 pwl(0 0 0.5u {vlogic})

* STIMULI
* the sequencer is released once the bias has settled, as the logic's run output does
Ven en_s 0 pwl(0 0 1u 0 1.002u {vlogic})
Vrun run_s 0 pwl(0 0 5u 0 5.002u {vlogic})
Vcmp cmp_s 0 {vlogic}
Rin1 en_s en 1k
Rin6 run_s run 1k
Rin2 cmp_s cmp_low 1k
* driver outputs and wires
Cin1 en 0 0.5p
Cin2 cmp_low 0 0.5p
Cin6 run 0 0.5p
Rcal cal_mode 0 1k
Rcalp cal_pulse 0 1k
* mid trim code
Rt4 trim4 vlogic 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* VREF as the SoC gives it, for the on-time comparator
Vref_src vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p

* CELLS UNDER TEST
XB vin vlogic 0 en ibias_cmp ibias_zcd ibias_seq bias_ok bias
XZ vin vlogic 0 ibias_zcd lx zcd_en trim4 trim3 trim2 trim1 trim0 zc zcd
XSQ vin vlogic 0 ibias_seq lx vref run cmp_low zc cal_mode cal_pulse sw2_off sample hs_on ls_on zcd_en strobe pulse_done timeout trip sequencer
XPS vin vlogic 0 lx out en hs_on ls_on sw2_off sample trip power_stage
XPcmp ibias_cmp ibias_cmp vin vin sg13_hv_pmos w=2u l=4u

* INDUCTOR, OUTPUT AND LOADS
L1 lx nl 100u
Rdcr nl nm 4
Vil nm out 0
Cout out 0 100n
Rload out 0 6.5k
Clx lx 0 1p
Cstb strobe 0 5f
Cdone pulse_done 0 5f
Ctmo timeout 0 5f
Cok bias_ok 0 5f
.ic v(out)=0.6

* OUT PRECHARGE
* Where the operating point falls back to the transient op (ss_cold) the .ic is lost, so a
* switch holds OUT at 0.6 V until just before the release.
Vpre pre 0 0.6
Vprectl pre_ctl 0 pwl(0 1 4.9u 1 4.91u 0)
Spre out pre pre_ctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e9

* The table keeps the first pulse and the damping after it, from just before the release.
.options method=gear reltol=1e-4
.tran 1n 6u 4.95u 2n
.control
run
rusage trantime tranpoints
let inpulse = (time ge 5u) * (time le 5.6u)
let pulse_points = mean(inpulse) * length(inpulse)
print pulse_points
set wr_singlescale
set wr_vecnames
wrdata rails.txt all
.endc
.end
