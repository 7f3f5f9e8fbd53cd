* PS CELLS
.subckt ps_inv a y vdd gnd wp=2u wn=1u lenp=0.45u lenn=0.45u
XMP y a vdd vdd sg13_hv_pmos w={wp} l={lenp} ng=1
XMN y a gnd gnd sg13_hv_nmos w={wn} l={lenn} ng=1
.ends ps_inv

* b must settle before a switches, so that mid is held at ground whenever a moves
.subckt ps_nand2 a b y vdd gnd wp=2u wn=2u
XMPA y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMPB y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMNA y a mid gnd sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB mid b gnd gnd sg13_hv_nmos w={wn} l=0.45u ng=1
.ends ps_nand2

* VLOGIC to VIN shifter, out high when in and en are high
* With both sides released (VLOGIC absent) the weak pulls flip the latch to off.
* The latch leans to off: out has the weaker pull-up and the larger load, so a VIN ramp
* without VLOGIC settles off, and the reset side wins even at ss_cold and 3.3 V.
* en sits next to outb: its steady gate shields outb from the edges of in.
.subckt ps_shift in en inb out outb vin gnd
XMNE outb en sa gnd sg13_hv_nmos w=16u l=0.45u ng=1     $ weak 1.08 V gates, stacked
XMNA sa in gnd gnd sg13_hv_nmos w=16u l=0.45u ng=1
XMNB out inb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1     $ weak 1.08 V gate, wide
XMPA outb out vin vin sg13_hv_pmos w=1u l=0.45u ng=1     $ loses to pull-down, opens SW1 fast
XMPB out outb vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1   $ loses to pull-down at ss_cold, 3.3 V
XMWP outb gnd vin vin sg13_hv_pmos w=0.3u l=20u ng=1    $ weak pull to off
XMWN out vin gnd gnd sg13_hv_nmos w=0.3u l=20u ng=1     $ weak pull to off
C1 outb gnd 2f
C2 out gnd 6f
.ends ps_shift

.subckt power_stage vin vlogic gnd lx out en hs_on ls_on sw2_off sample trip

* ENABLE GATING
XGH hs_on en hs_inb vlogic gnd ps_nand2
XGL ls_on en ls_inb vlogic gnd ps_nand2

* LEVEL SHIFTERS
* The set side is driven by hs_on and ls_on directly, so a pulse starts without a logic stage.
XSH hs_on en hs_inb hs hs_b vin gnd ps_shift
XSL ls_on en ls_inb ls ls_b vin gnd ps_shift
* On a VIN ramp without VLOGIC every node starts at ground, so ls rose with VIN and SW2 was on
* for about 300 ns before the latch settled off. The cap lifts ls_b with VIN, which keeps ls low.
XCU vin ls_b cap_cmim w=4u l=4u                         $ 24 fF, several times ls_b
C1 hs gnd 5f
C2 ls gnd 5f

* SW1 INTERLOCK
* clear rises once hs is high and both SW2 and the damping switch are well off. The pull-up is
* weak and only on while hs is high, so the pull-downs win and draw current only on overlaps.
XCP clear hs_b vin vin sg13_hv_pmos w=0.5u l=1u ng=1    $ weak, trips near ground
XCH clear hs_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XC2 clear g2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XCD clear gd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XCK clear trip gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1     $ on-time trip
C3 clear gnd 3f

* SW1 DRIVER
XD10 clear g1_pre vin gnd ps_inv wp=2u wn=2u
XD11 g1_pre g1_mid vin gnd ps_inv wp=7u wn=3u            $ taper x5
XD12 g1_mid g1 vin gnd ps_inv wp=40u wn=15u             $ 0.95 pF gate in ~2 ns
C4 g1 gnd 20f                                           $ long gate line

* SW2 DRIVER
* s1_hb falls once g1 is within a threshold of VIN. The pull-down only draws while SW1 is on.
XS1P s1_hb g1 vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XS1N s1_hb vin gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1    $ steady gate, a few uA
XS1B s1_hb s1_high vin gnd ps_inv wp=4u wn=1u
* SW2 closes on the SW2 shifter being set, or on trip while sw1_held is high, so that it
* follows SW1's early turn-off at the on-time trip without waiting for the sequencer. sw1_held
* is high while SW1 is on and falls some 20 ns or more after it opens, which covers the few ns
* in which the sequencer sets the SW2 shifter at ss_cold. It is taken from SW1's sensed gate,
* not from hs, so that no load on hs moves the shifter on a VIN ramp, and without VLOGIC it
* falls with SW1 and trip no longer holds SW2. The set is read from ls_b, a stage ahead of ls.
* g2_b = not (s1_high and (ls_set or (trip and sw1_held))), driving the last stage alone
XHP sw1_held s1_high vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XHN sw1_held s1_high gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1  $ slow release
XHC sw1_held gnd cap_cmim w=12u l=12u                   $ holds sw1_held against the kicks of s1_high
XLE ls_b ls_set vin gnd ps_inv wp=2u wn=1u
XN2A g2_b s1_high n2a gnd sg13_hv_nmos w=2u l=0.45u ng=1
XN2L n2a ls_set gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XN2T n2a trip n2t gnd sg13_hv_nmos w=2u l=0.45u ng=1
XN2H n2t sw1_held gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
* sw1_held's devices sit on the rail side of their stacks, away from the swing of g2_b
XP2A g2_b s1_high vin vin sg13_hv_pmos w=4u l=0.45u ng=1
XP2T p2t trip vin vin sg13_hv_pmos w=4u l=0.45u ng=1
XP2L g2_b ls_set p2t vin sg13_hv_pmos w=4u l=0.45u ng=1
XP2H p2h sw1_held vin vin sg13_hv_pmos w=4u l=0.45u ng=1
XP2M g2_b ls_set p2h vin sg13_hv_pmos w=4u l=0.45u ng=1
XC2T n2t gnd cap_cmim w=2u l=2u
XC2P p2t gnd cap_cmim w=2u l=2u
XC2H p2h gnd cap_cmim w=2u l=2u
XD2 g2_b g2 vin gnd ps_inv wp=40u wn=16u                $ 0.44 pF gate
C5 g2 gnd 10f
C8 n2a gnd 2f
C9 ls_set gnd 2f

* DAMPING SWITCH CONTROL
* Ratioed: any pull-down wins over the long pull-up, which charges the MIM cap once hs_on,
* ls_on and SW2's gate are all low. hs_on and ls_on are read at VLOGIC, ahead of the shifters.
XTP dly gnd vin vin sg13_hv_pmos w=0.5u l=20u ng=1      $ 40 to 90 ns at tt
XTH dly hs_on gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1    $ opens the damping switch first
XTL dly ls_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XT2 dly g2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XCT dly gnd cap_cmim w=6u l=6u
XID1 dly dly_b vin gnd ps_inv wp=1u wn=1u
XID2 dly_b gd vin gnd ps_inv wp=2u wn=2u

* SW2 OPEN FLAG
* A VLOGIC inverter trips only once g2 is below VLOGIC less a threshold.
XF g2 sw2_off vlogic gnd ps_inv wp=2u wn=1u

* SAMPLE FLAG
* The polarity latch must sample LX a fixed time after SW2 opens, where the kick of the falling
* gate and the LX ring cancel. The delay is an rppd and MIM RC on VIN read near VIN/2, so it
* follows neither VLOGIC nor the bias. g2_b leads g2 by one driver stage.
XRS g2_b so gnd rppd w=0.5u l=156u                      $ 80 kohm, long so that XCS stays small
XCS so gnd cap_cmim w=4.6u l=4.6u                       $ 32 fF, strobe 3.0 to 5.3 ns after SW2 opens
XIS so so_b vin gnd ps_inv wp=1u wn=0.5u                $ trips near VIN/2, small crowbar on the slow edge
XLS so_b sample vlogic gnd ps_inv wp=4u wn=1u           $ fast rise at 1.08 V
C7 sample gnd 3f

* POWER SWITCHES
XSW1 lx g1 vin vin sg13_hv_pmos w=450u l=0.45u ng=45    $ 20 ohm at ss_cold, 2.0 V
XSW2 lx g2 gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20    $ 10 ohm at ss_cold, 2.0 V
XSWD lx gd out gnd sg13_hv_nmos w=3u l=0.45u ng=1       $ damping, below 1 kohm
C6 lx gnd 50f                                           $ LX routing
.ends power_stage
