.subckt por vlogic gnd por_ok

* LEVEL DETECTOR
* The diode stack conducts from about Vtn + |Vtp|, where its mirror XN1 overcomes the long
* pull-up. The level follows the logic's own thresholds, 0.5 V at ff_hot and 0.84 V at ss_cold.
* Every device is long and narrow, so the detector draws under 0.2 uA from VLOGIC.
XPD stack stack vlogic vlogic sg13_lv_pmos w=0.15u l=40u   $ diode, one |Vtp|
XND stack stack gnd gnd sg13_lv_nmos w=0.15u l=40u         $ diode, one Vtn
XN1 low stack gnd gnd sg13_lv_nmos w=0.75u l=40u           $ 5x the stack current sets the level
XP1 low gnd vlogic vlogic sg13_lv_pmos w=0.15u l=80u       $ weak pull-up
XCL vlogic low cap_cmim w=5u l=5u                          $ keeps low up on a fast ramp

* HYSTERESIS
* The extra pull-up acts only before release. Feedback on the pull-down side would latch the
* output high at a few hundred mV, where the stack is off and the output follows VLOGIC.
XHA low por_ok hyst vlogic sg13_lv_pmos w=0.15u l=160u     $ a quarter of XP1 in two
XHB hyst por_ok vlogic vlogic sg13_lv_pmos w=0.15u l=160u  $ about 90 mV of hysteresis
C1 hyst gnd 1f

* OUTPUT
XOP por_ok low vlogic vlogic sg13_lv_pmos w=0.3u l=0.5u    $ long, limits the crowbar on the slow edge
XON por_ok low gnd gnd sg13_lv_nmos w=0.15u l=0.5u
C2 low gnd 2f
C3 por_ok gnd 2f

.ends por
