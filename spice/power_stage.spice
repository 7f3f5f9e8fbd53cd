* PS CELLS
.subckt ps_inv a y vdd gnd wp=2u wn=1u lenp=0.45u lenn=0.45u
XMP y a vdd vdd sg13_hv_pmos w={wp} l={lenp} ng=1
XMN y a gnd gnd sg13_hv_nmos w={wn} l={lenn} ng=1
.ends ps_inv

.subckt ps_nand2 a b y vdd gnd wp=2u wn=2u
XMPA y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMPB y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMNA y a mid gnd sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB mid b gnd gnd sg13_hv_nmos w={wn} l=0.45u ng=1
.ends ps_nand2

.subckt ps_nand3 a b c y vdd gnd wp=2u wn=3u
XMPA y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMPB y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMPC y c vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
XMNA y a m1 gnd sg13_hv_nmos w={wn} l=0.45u ng=1
XMNB m1 b m2 gnd sg13_hv_nmos w={wn} l=0.45u ng=1
XMNC m2 c gnd gnd sg13_hv_nmos w={wn} l=0.45u ng=1
.ends ps_nand3

* VLOGIC to VIN shifter, output high when in is high
* With both inputs low (VLOGIC absent) the weak pulls flip the latch to off.
.subckt ps_shift in inb out vin gnd
XMNA na in gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1      $ weak 1.08 V gate, wide
XMNB nb inb gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1     $ weak 1.08 V gate, wide
XMPA na nb vin vin sg13_hv_pmos w=1u l=0.45u ng=1      $ loses to pull-down
XMPB nb na vin vin sg13_hv_pmos w=1u l=0.45u ng=1      $ loses to pull-down
XMWP na gnd vin vin sg13_hv_pmos w=0.3u l=20u ng=1     $ weak pull to off
XMWN nb vin gnd gnd sg13_hv_nmos w=0.3u l=20u ng=1     $ weak pull to off
XI1 nb nbb vin gnd ps_inv wp=2u wn=1u
XI2 nbb out vin gnd ps_inv wp=4u wn=2u
C1 na gnd 3f
C2 nb gnd 3f
.ends ps_shift

.subckt power_stage vin vlogic gnd lx out en hs_on ls_on sw2_off

* ENABLE GATING
XGH hs_on en hs_inb vlogic gnd ps_nand2 wp=2u wn=2u
XIH hs_inb hs_in vlogic gnd ps_inv wp=3u wn=1.5u
XGL ls_on en ls_inb vlogic gnd ps_nand2 wp=2u wn=2u
XIL ls_inb ls_in vlogic gnd ps_inv wp=3u wn=1.5u
C1 hs_in gnd 5f
C2 ls_in gnd 5f

* LEVEL SHIFTERS
XSH hs_in hs_inb hs_v vin gnd ps_shift
XSL ls_in ls_inb ls_v vin gnd ps_shift
XIHV hs_v hs_vb vin gnd ps_inv wp=2u wn=1u
XILV ls_v ls_vb vin gnd ps_inv wp=2u wn=1u

* SW1 DRIVER
XN1 hs_v s2_low dmp_off g1_pre vin gnd ps_nand3 wp=2u wn=3u
XD11 g1_pre g1_mid vin gnd ps_inv wp=14u wn=6u          $ taper x6
XD12 g1_mid g1 vin gnd ps_inv wp=80u wn=30u             $ 1.9 pF gate in ~2 ns
C3 g1 gnd 20f                                           $ long gate line

* SW2 DRIVER
XN2 ls_v s1_high g2_pre vin gnd ps_nand2 wp=2u wn=2u
XD21 g2_pre g2_a vin gnd ps_inv wp=3u wn=1.5u
XD22 g2_a g2_b vin gnd ps_inv wp=10u wn=4u              $ taper x4
XD23 g2_b g2 vin gnd ps_inv wp=40u wn=16u               $ 0.44 pF gate
C4 g2 gnd 10f

* GATE SENSING
* Thresholds are skewed so that each switch reads off only when it is well off.
XS1A g1 s1_hb vin gnd ps_inv wp=6u wn=0.5u lenn=2u        $ trips near VIN
XS1B s1_hb s1_high vin gnd ps_inv wp=2u wn=1u
XS2A g2 s2_low vin gnd ps_inv wp=0.5u wn=6u lenp=2u       $ trips near ground

* DAMPING SWITCH CONTROL
XDD1 s2_low dl_b vin gnd ps_inv wp=2u wn=0.5u lenn=24u    $ slow fall sets the delay
XCD dl_b gnd gnd gnd sg13_hv_nmos w=8u l=8u ng=1        $ drain junction as delay load
XDD2 dl_b dl vin gnd ps_inv wp=2u wn=1u
XND hs_vb ls_vb dl gd_b vin gnd ps_nand3 wp=2u wn=3u
XID gd_b gd vin gnd ps_inv wp=2u wn=2u
XSDA gd dmp_off vin gnd ps_inv wp=0.5u wn=4u lenp=2u      $ trips near ground

* SW2 OPEN FLAG
XF1 g2 f1 vlogic gnd ps_inv wp=1u wn=1u
XF2 f1 f2 vlogic gnd ps_inv wp=2u wn=1u
XF3 f2 sw2_off vlogic gnd ps_inv wp=4u wn=2u

* POWER SWITCHES
XSW1 lx g1 vin vin sg13_hv_pmos w=900u l=0.45u ng=90    $ 10 ohm at ss_cold, 2.0 V
XSW2 lx g2 gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20    $ 10 ohm at ss_cold, 2.0 V
XSWD lx gd out gnd sg13_hv_nmos w=3u l=0.45u ng=1       $ damping, below 1 kohm
C5 lx gnd 50f                                           $ LX routing
.ends power_stage
