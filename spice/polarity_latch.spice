.subckt polarity_latch vin vlogic gnd lx strobe en late

* CLOCK GATING
XPG1 clkb strobe vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ NAND, fast rise
XPG2 clkb en vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ NAND, fast rise
XNG1 clkb strobe ng gnd sg13_hv_nmos w=4u l=0.45u ng=1 $ series pair, fast fall
XNG2 ng en gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 $ series pair, fast fall

* INPUT PROTECTION
* LX swings from -0.7 V to VIN+0.7 V between strobes. The pass devices keep the input gates
* below VLOGIC-Vth, so no input oxide sees more than about 2 V. The ground side is a replica
* for equal kickback.
XSA glx en lx gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ low Ron, small LX load
XSB gref en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 $ replica of SA

* LATCH
XPT tail clkb vlogic vlogic sg13_hv_pmos w=8u l=0.45u ng=2 $ tail, sized for 10 ns at 1.08 V
XPA dl glx tail vlogic sg13_hv_pmos w=4u l=0.45u ng=2 $ input, about 15 fF on LX
XPB dg gref tail vlogic sg13_hv_pmos w=4u l=0.45u ng=2 $ matched to PA
XNA dl dg gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2 $ regenerative pair, ABBA with XNB
XNB dg dl gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2 $ regenerative pair, ABBA with XNA
XRA dl clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ reset to ground
XRB dg clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ reset to ground

* HOLD STAGE
* NOR-based set/reset latch. The long NMOS raise the input threshold, so the common rise of
* dl and dg before regeneration does not touch the stored value.
XP1 x1 dl vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked pull-up
XP2 q qb x1 vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked pull-up
XN1 q dl gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 $ weak, high threshold; 2u missed 10 ns once drawn
XN2 q qb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ feedback
XP3 x2 dg vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked pull-up
XP4 qb q x2 vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ stacked pull-up
XN3 qb dg gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 $ weak, high threshold; 2u missed 10 ns once drawn
XN4 qb q gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ feedback

* OUTPUT
XP5 late qb vlogic vlogic sg13_hv_pmos w=2u l=0.45u ng=1 $ drives SAR logic
XN5 late qb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 $ drives SAR logic

.ends polarity_latch
