.subckt sequencer vin vlogic gnd ibias lx vref en cmp_low zc cal_mode cal_pulse sw2_off sample hs_on ls_on zcd_en strobe pulse_done timeout trip

* BIAS
XMB ibias ibias vlogic vlogic sg13_hv_pmos w=2u l=1u ng=1   $ 100 nA diode, unit source
XCB vlogic ibias cap_cmim w=7u l=7u                          $ holds bias against kicks

* INPUT INVERSIONS
XIEP enb en vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XIEN enb en gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XIZP zcb zc vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1     $ small against its load
XIZN zcb zc gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XCZB zcb gnd cap_cmim w=2u l=2u                         $ zc edges are fast and would kick zcb past the rails

* PULSE STATE
* Two state nodes step through a Gray code, one change at each step: idle (vn high, u low),
* phase A (vn low), phase B (vn low, u high), then SW2 opening (u high) until sw2_off.
* Each node is driven only while its set or reset term is true and a weak inverter holds it
* otherwise. The set and reset terms of a node never overlap.
* Every stack node that can float at a rail carries a MIM capacitor. A device that turns off
* leaves half of its channel charge there, and on a node of a few fF one Newton step at the
* 2 ns time step can reach tens of volts, where the PSP model returns NaN.

* start: vn falls on a request once the wait has passed, or on an armed calibration pulse
XGR1 vn cmp_low gr gnd sg13_hv_nmos w=2u l=0.45u ng=1
XGR2 gr ready gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XCGR gr gnd cap_cmim w=3u l=3u
XGC1 vn cal_pulse gc gnd sg13_hv_nmos w=2u l=0.45u ng=1
XGC2 gc arm gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XCGC gc gnd cap_cmim w=3u l=3u
* end of phase B: detector after the blanking, the timeout, or en low
XVB vz blankb vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XVZ vn zcb vz vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XCVZ vz gnd cap_cmim w=4u l=4u                          $ takes the charge of XVZ as zc falls
XVT vn tmob vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1    $ weaker than XFS, so the flag is set first
XVE vn en vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XVFP v vn vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XVFN v vn gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XVKP vn v vlogic vlogic sg13_hv_pmos w=0.3u l=2u ng=1     $ weak hold
XVKN vn v gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1           $ weak hold

* u rises at the on-time trip and falls once SW2 is off after phase B
XUS u xb vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XUR1 u vn ur gnd sg13_hv_nmos w=1u l=0.45u ng=1
XUR2 ur sw2_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XCUR ur gnd cap_cmim w=3u l=3u                          $ takes the charge of XUR2 as SW2 closes
XUE u enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XUFP ub u vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XUFN ub u gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XUKP u ub vlogic vlogic sg13_hv_pmos w=0.3u l=2u ng=1     $ weak hold
XUKN u ub gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1           $ weak hold

* OUTPUTS
XHP1 h1 u vlogic vlogic sg13_hv_pmos w=4u l=0.45u ng=1      $ hs_on = not vn and not u
XHP2 hs_on vn h1 vlogic sg13_hv_pmos w=4u l=0.45u ng=1
XHN1 hs_on vn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XHN2 hs_on u gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XLP1 l1 vn vlogic vlogic sg13_hv_pmos w=4u l=0.45u ng=1     $ ls_on = not vn and u
XLP2 ls_on ub l1 vlogic sg13_hv_pmos w=4u l=0.45u ng=1
XCL1 l1 gnd cap_cmim w=2u l=2u
XLN1 ls_on vn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XLN2 ls_on ub gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XZP1 zcd_en ub vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ zcd_en = not vn or u
XZP2 zcd_en vn vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XZN1 zcd_en ub z1 gnd sg13_hv_nmos w=2u l=0.45u ng=1
XZN2 z1 vn gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XCZ1 z1 gnd cap_cmim w=2u l=2u
XDP1 d1 enb vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1    $ pulse_done = idle and en
XDP2 pulse_done zcd_en d1 vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XCD1 d1 gnd cap_cmim w=2u l=2u
XDN1 pulse_done zcd_en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XDN2 pulse_done enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* ON-TIME RAMP
* The resistor stays tied to LX, so it loads OUT by 1.2 uA in phase C.
* rppd is used for its 10% spread and flat temperature curve, and its length is held down because its distributed capacitance slows the ramp.
* XCT1 and XCT2 divide X onto mid, which is compared with VREF, so X trips near 1.1 V. From a
* ground start that level puts the peak current within a few percent at 2.0 and 3.3 V, and
* it follows neither VLOGIC nor the device corner.
XRT lx x gnd rppd w=0.5u l=973u                         $ 500 kohm
XCT1 x mid cap_cmim w=18.45u l=18.45u                   $ 0.55 of X onto mid
XCT2 mid gnd cap_cmim w=16.8u l=16.8u                   $ with XCT1 sets the on-time
XMR x vn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1         $ holds X low outside phases A and B
XMR2 mid vn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* ON-TIME COMPARATOR
* On VIN and biased only in phase A once X is above an NMOS threshold, about the last half of
* the ramp. nb is fed all the time and XON3 keeps pb from floating, so the tail is up within about
* 10 ns, and tripb cuts it off as soon as the latch is set.
XOS nb ibias vlogic vlogic sg13_hv_pmos w=2u l=1u ng=1      $ 100 nA, always on
XON1 nb nb gnd gnd sg13_hv_nmos w=1u l=1u ng=1
XON2 ns nb gnd gnd sg13_hv_nmos w=20u l=1u ng=1             $ 2 uA
XON3 pb nb gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1           $ a few nA, so pb never floats
XONS pb hs_on nsx gnd sg13_hv_nmos w=2u l=0.45u ng=1
XONX nsx x ns gnd sg13_hv_nmos w=2u l=0.45u ng=1            $ never starves XON2 at the trip
XCNX nsx gnd cap_cmim w=2u l=2u
XCNS ns gnd cap_cmim w=2u l=2u
XOP1 pb pb vin vin sg13_hv_pmos w=2u l=1u ng=1
XPU pb tripb vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XOP2 tail pb vin vin sg13_hv_pmos w=2u l=1u ng=1
XCTL tail gnd cap_cmim w=2u l=2u
* The tail current through XRS shifts the trip up by 25 mV at tt. The shift follows the bias
* current, small at ss_cold and large at ff_hot, and so offsets part of the RC spread.
XCA da mid tail vin sg13_hv_pmos w=2u l=0.5u ng=1
XCB c1 vref tailr vin sg13_hv_pmos w=2u l=0.5u ng=1
XRS tail tailr gnd rppd w=0.5u l=48u                    $ 25 kohm
XCTR tailr gnd cap_cmim w=2u l=2u
* c1 rests at ground and only has to rise to the threshold of XC2N, which is faster than a
* fall from the tail. Until the latch is set, XC2P holds c2 high, so the comparator starts
* each pulse untripped while its bias is still coming up.
XCL1 da da gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
XCL2 c1 da gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
XC1R c1 vn gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XOP3 c2 pb vin vin sg13_hv_pmos w=2u l=1u ng=1
XC2N c2 c1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XC2P c2 trip vin vin sg13_hv_pmos w=0.3u l=4u ng=1
XC2K c2 trip gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XC3P c3 c2 vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XC3N c3 c2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
* MIM on c2 and c3 slows their 3 V edges, where a 2 ns step otherwise lost Newton at ff_cold
XCC2 c2 gnd cap_cmim w=2u l=2u
XCC3 c3 gnd cap_cmim w=2u l=2u

* TRIP LATCH
* trip turns SW1 off in the power stage directly, and xb tells the pulse state afterwards.
* XSE lets the set through only with X above an NMOS threshold, as the bias does. The latch is
* cleared while idle, and XCTU lifts trip with VIN, so a VIN ramp without VLOGIC leaves SW1 off.
XSN tripb c3 sx gnd sg13_hv_nmos w=2u l=0.45u ng=1
XSE sx x gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XCSX sx gnd cap_cmim w=2u l=2u
XRN trip vn gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
XQP1 trip tripb vin vin sg13_hv_pmos w=0.5u l=1u ng=1
XQP2 tripb trip vin vin sg13_hv_pmos w=0.5u l=1u ng=1
XQN1 trip tripb gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1        $ weak hold
XQN2 tripb trip gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1        $ weak hold
XCTU vin trip cap_cmim w=2u l=2u
XIXP xb trip vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1    $ down-shift, input swings to VIN
XIXN xb trip gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XCXB xb gnd cap_cmim w=2u l=2u                               $ trip edges would kick xb past VLOGIC

* BLANKING AND TIMEOUT
* Both ramps are fed from ls_on, so they draw nothing outside phase B.
XBS cb ibias ls_on vlogic sg13_hv_pmos w=10u l=1u ng=1   $ 500 nA
XBR cb ub gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XCBL cb gnd cap_cmim w=4.7u l=4.7u                      $ 75 ns blanking at tt, 45 ns at ff_hot
XBIP blankb cb vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XBIN blankb cb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XTS ct ibias ls_on vlogic sg13_hv_pmos w=1u l=1u ng=1    $ 50 nA
XTR ct ub gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XCTO ct gnd cap_cmim w=13.5u l=13.5u                    $ 3 us timeout
XTIP tmob ct vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XTIN tmob ct gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1

* WAIT
* The ramp is fed from pulse_done and cleared during a pulse, in calibration and while en is low.
XWS cw ibias pulse_done vlogic sg13_hv_pmos w=4.2u l=1u ng=1 $ 210 nA
XWR1 cw zcd_en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XWR2 cw enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XWR3 cw cal_mode gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XCW cw gnd cap_cmim w=7u l=7u                           $ 250 ns wait
XWIP waitb cw vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XWIN waitb cw gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XWOP ready waitb vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XWON ready waitb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* STROBE
* The start comes from the power stage's sample flag, which follows SW2's opening by a fixed RC
* delay. sample is also high in phase A, so the NAND takes vn, which is low from the start of a
* pulse to the end of phase B and holds sdb high well before se falls.
XSDP1 sdb sample vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1   $ sdb = not (sample and vn)
XSDP2 sdb vn vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XSDN1 sdb sample dn gnd sg13_hv_nmos w=2u l=0.45u ng=1
XSDN2 dn vn gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1     $ settled at the end of phase B
XCSN dn gnd cap_cmim w=2u l=2u

* The end ramp rises once zcd_en falls at the end of a pulse. It is an inverter with a short
* pull-up into a MIM capacitor. A long pull-up would draw part of its channel charge from the
* ramp as it turns on and pull the ramp below ground.
XSS2 cs2 zcd_en vlogic vlogic sg13_hv_pmos w=0.3u l=1u ng=1    $ strobe end
XSR2 cs2 zcd_en gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XCR2 cs2 gnd cap_cmim w=4.3u l=4.3u
XSHP sh cs2 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1
XSHN sh cs2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XSEP se sh vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XSEN se sh gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XSP1 s1 se vlogic vlogic sg13_hv_pmos w=3u l=0.45u ng=1  $ strobe = not sdb and not se
XSP2 strobe sdb s1 vlogic sg13_hv_pmos w=3u l=0.45u ng=1 $ stack wide for 1.08 V at ss_cold
XCS1 s1 gnd cap_cmim w=2u l=2u
XSN1 strobe sdb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XSN2 strobe se gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* TIMEOUT FLAG
* Set by tmob together with the end of phase B, so a slow ramp cannot end the phase without the
* flag. Cleared by the next phase A or by en low.
XFS tf tmob vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1  $ wins over XFA once vn rises
XFA tf v gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XFE tf enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XFIP tfb tf vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XFIN tfb tf gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XFKP tf tfb vlogic vlogic sg13_hv_pmos w=0.3u l=2u ng=1   $ weak hold
XFKN tf tfb gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1         $ weak hold
XFOP timeout tfb vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1
XFON timeout tfb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* CALIBRATION ARM
* arm follows qa while cal_pulse is low between calibration pulses and is cleared when a pulse
* starts. XAK then holds it low until cal_pulse falls, and is too weak to clear an armed arm in
* the few ns from the rise of cal_pulse to the pulse start.
XAQP1 q pulse_done vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1   $ q = not (idle and cal_mode)
XAQP2 q cal_mode vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XAQN1 q pulse_done aq gnd sg13_hv_nmos w=1u l=0.45u ng=1
XAQN2 aq cal_mode gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XCAQ aq gnd cap_cmim w=2u l=2u
XAIP qa q vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1
XAIN qa q gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
XAS arm cal_pulse qa vlogic sg13_hv_pmos w=1u l=0.45u ng=1        $ passes qa, no stack node
XAR arm q gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XAK arm cal_pulse gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1  $ keeper, on only while XAS is off

* WIRE LOADS
C1 x gnd 3f
C2 vn gnd 5f
C3 u gnd 3f
C4 arm gnd 3f
C5 ibias gnd 10f
C6 gr gnd 2f
C7 gc gnd 2f
C8 vz gnd 2f
C9 ur gnd 2f
C10 h1 gnd 2f
C11 l1 gnd 2f
C12 z1 gnd 2f
C13 d1 gnd 2f
C14 s1 gnd 2f
C15 aq gnd 2f
C16 dn gnd 2f
C17 mid gnd 3f
C18 c1 gnd 2f
C19 c2 gnd 2f
C20 c3 gnd 2f
C21 da gnd 2f
C22 trip gnd 5f
C23 tripb gnd 2f
C24 pb gnd 3f
C25 tail gnd 3f
C26 nb gnd 3f
.ends sequencer
