.subckt zcd vin vlogic gnd ibias lx zcd_en trim4 trim3 trim2 trim1 trim0 zc

* BIAS
* The 100 nA mirror is kept small so that its diode recovers quickly from the drain kick when
* the branches are switched on. The trim reference and PD are longer for matching, and PD
* runs at 500 nA so that pbias settles within phase A.
* nref starts from VIN at enable, and until it settles NM drives extra current through PD into
* P1 and P2. The large trim array makes that tail long, so NR runs at 500 nA and its enable
* switch is wide. XSR and XSM carry the same current, so their drops cancel in the ratio.
XP0 ibias ibias vin vin sg13_hv_pmos w=1u l=2u ng=1 $ 100 nA diode
XPM nref ibias vin vin sg13_hv_pmos w=5u l=2u ng=1 $ 5x, 500 nA
XNR nref nref nrs gnd sg13_hv_nmos w=7.5u l=3u ng=25 $ 25 trim units, unit L as the array
XSR nrs zcd_en gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 $ fast discharge of nref
XNM pbias nref nms gnd sg13_hv_nmos w=7.5u l=3u ng=25 $ as NR, 500 nA
XSM nms zcd_en gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 $ as XSR
XPD pbias pbias vin vin sg13_hv_pmos w=0.6u l=1u ng=1 $ 500 nA, L of P1 and P2

* LATE ENABLE
* S2 and the trim's switch close some 40 ns after the rest, once NR has pulled nref down from
* VIN. Until then NM holds pbias near ground, and P2 would draw tens of uA into M2 and the
* trim sinks; with the switches open it only charges vc and vb. Both still open at once.
XIA enb zcd_en gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XIB enb zcd_en vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum
XDN en_delayed enb gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ fast release
XDP en_delayed enb vlogic vlogic sg13_hv_pmos w=0.3u l=2u ng=1 $ starved, 41 ns at tt

* COMMON-GATE INPUT PAIR
XP1 out1 pbias vin vin sg13_hv_pmos w=4.4u l=1u ng=4 $ 7.3x of PD, 3.7 uA, long for matching
XP2 vc pbias vin vin sg13_hv_pmos w=5.1u l=1u ng=4 $ 8.5x, sets code 31 near +6 mV
XM1 out1 vb s1 gnd sg13_hv_nmos w=10u l=1u ng=2 $ 10 um2 for matching, wider slows out1
XM2 vb vb s2 gnd sg13_hv_nmos w=10u l=1u ng=2 $ matched to M1, common centroid
XMX vc vc vb gnd sg13_hv_nmos w=6u l=0.6u ng=2 $ clamp gate, one Vgs above vb
* The follower holds out1 about 0.1 V under vb below threshold, so out1 swings only about
* 0.2 V to trip M5. Its leakage at the trip point shifts the threshold by under 1 mV.
* The drain goes to VIN because a clamp fed from vc collapses vb in the dead time and
* then gives a false zc pulse as vb recovers.
XMC vin vc out1 gnd sg13_hv_nmos w=0.3u l=1u ng=1 $ 1/33 of MX W/L, weak clamp
XS1 s1 zcd_en lx gnd sg13_hv_nmos w=8u l=0.45u ng=2 $ low drop, matched to S2
XS2 s2 en_delayed gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 $ replica of S1, closed late

* THRESHOLD TRIM
* A cleared bit steals its current from the reference side, which lowers the threshold, so the
* bits are inverted first.
* The weights are 3, 6, 11, 21 and 41 units of 20 nA, a little under binary, so that mismatch
* overlaps adjacent codes instead of opening a gap that the MSB-first search cannot cross.
* Nominally the carry from code 1 to 2 is a full step, 3 to 4 two thirds of one, 7 to 8 a
* third, and 15 to 16 is level. The units are 0.3u/3u at 20 nA, three per old unit, which
* brings the sigma of the 15 to 16 carry to about 0.3 mV. Each bit switch is as wide as its
* current, so every source sits at the same small drop.
XIP0 tb0 trim0 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum
XIN0 tb0 trim0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XIP1 tb1 trim1 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum
XIN1 tb1 trim1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XIP2 tb2 trim2 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum
XIN2 tb2 trim2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XIP3 tb3 trim3 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum
XIN3 tb3 trim3 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XIP4 tb4 trim4 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum
XIN4 tb4 trim4 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XT0 vb nref t0 gnd sg13_hv_nmos w=0.9u l=3u ng=3 $ 3 units of 0.3u/3u, 60 nA
XT1 vb nref t1 gnd sg13_hv_nmos w=1.8u l=3u ng=6 $ 6 units
XT2 vb nref t2 gnd sg13_hv_nmos w=3.3u l=3u ng=11 $ 11 units, 2 under binary
XT3 vb nref t3 gnd sg13_hv_nmos w=6.3u l=3u ng=21 $ 21 units, 1 over the lower bits
XT4 vb nref t4 gnd sg13_hv_nmos w=12.3u l=3u ng=41 $ 41 units, equal to the lower bits
XB0 t0 tb0 tcom gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 $ 1/6 um per unit
XB1 t1 tb1 tcom gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ 1/6 um per unit
XB2 t2 tb2 tcom gnd sg13_hv_nmos w=1.8u l=0.45u ng=1 $ 1/6 um per unit
XB3 t3 tb3 tcom gnd sg13_hv_nmos w=3.5u l=0.45u ng=1 $ 1/6 um per unit
XB4 t4 tb4 tcom gnd sg13_hv_nmos w=6.8u l=0.45u ng=1 $ 1/6 um per unit
* The trim mirror gate rises to VIN while disabled, so the sinks also need the enable switch.
XST tcom en_delayed gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ full trim current, closed late

* GAIN STAGE TO VLOGIC
XM5 out2 out1 s5 gnd sg13_hv_nmos w=1u l=0.6u ng=1 $ denser than M2, trips above vb
XS5 s5 zcd_en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ enable switch
* A resistor load keeps the gain of this stage near 12, so out2 tracks out1 with a few ns lag
* instead of slewing from a current source.
XR5 vlogic out2 gnd rhigh w=0.5u l=100u $ 300 kohm, 2 uA at the trip point

* OUTPUT LOGIC
XP6 n2 out2 vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ subthreshold at ss_cold, so 2x
XN6 n2 out2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ ratio kept with XP6
XP7 n3 n2 vlogic vlogic sg13_hv_pmos w=0.5u l=0.45u ng=1 $ light load on n2
XP8 n3 zcd_en vlogic vlogic sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND with enable
XN7 n3 n2 n4 gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair
XN8 n4 zcd_en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair
XP9 zc n3 vlogic vlogic sg13_hv_pmos w=4u l=0.45u ng=1 $ drives sequencer input
XN9 zc n3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ drives sequencer input

.ends zcd
