* SEQ CELLS
.subckt seq_inv a y vdd gnd wp=2u wn=1u lenp=0.45u lenn=0.45u
XMP y a vdd vdd sg13_hv_pmos w={wp} l={lenp} ng=1
XMN y a gnd gnd sg13_hv_nmos w={wn} l={lenn} ng=1
.ends seq_inv

.subckt seq_nand2 a b y vdd gnd
XMPA y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMPB y b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNA y a mid gnd sg13_hv_nmos w=2u l=0.45u ng=1
XMNB mid b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
.ends seq_nand2

.subckt seq_nand3 a b c y vdd gnd
XMPA y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMPB y b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMPC y c vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNA y a m1 gnd sg13_hv_nmos w=3u l=0.45u ng=1
XMNB m1 b m2 gnd sg13_hv_nmos w=3u l=0.45u ng=1
XMNC m2 c gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1
.ends seq_nand3

.subckt seq_nor2 a b y vdd gnd
XMPA m1 a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMPB y b m1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMNA y a gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMNB y b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
.ends seq_nor2

.subckt seq_nor3 a b c y vdd gnd
XMPA m1 a vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
XMPB m2 b m1 vdd sg13_hv_pmos w=6u l=0.45u ng=1
XMPC y c m2 vdd sg13_hv_pmos w=6u l=0.45u ng=1
XMNA y a gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMNB y b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMNC y c gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
.ends seq_nor3

* set-reset latch, reset and enable-low win over set
.subckt seq_latch s r enb q vdd gnd
XG1 r enb qb q vdd gnd seq_nor3
XG2 s q qb vdd gnd seq_nor2
C1 q gnd 2f
C2 qb gnd 2f
.ends seq_latch

* rising-edge delay, falling edge passes at once; timing cap hangs on c
.subckt seq_delay in out c pbias vdd gnd wsrc=2u
XI0 in inb vdd gnd seq_inv
XMS src pbias vdd vdd sg13_hv_pmos w={wsrc} l=1u ng=1   $ starved pull-up
XMP c inb src vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMN c inb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
XI1 c cb vdd gnd seq_inv wp=1u wn=1u
XI2 cb out vdd gnd seq_inv
.ends seq_delay

.subckt sequencer vlogic gnd ibias lx en cmp_low zc cal_mode cal_pulse sw2_off hs_on ls_on zcd_en strobe pulse_done timeout

* BIAS
XMB ibias ibias vlogic vlogic sg13_hv_pmos w=2u l=1u ng=1   $ 100 nA diode, unit source
XCB vlogic ibias cap_cmim w=7u l=7u                          $ holds bias against kicks

* INPUT INVERSIONS
XIE en enb vlogic gnd seq_inv
XIC cal_mode cal_modeb vlogic gnd seq_inv
XIP cal_pulse cal_pulseb vlogic gnd seq_inv

* START
XGR cmp_low ready cal_modeb nreg vlogic gnd seq_nand3
XGC cal_mode arm cal_pulse ncal vlogic gnd seq_nand3
XGA nreg ncal any vlogic gnd seq_nand2
XIA any anyb vlogic gnd seq_inv
XGO anyb p go vlogic gnd seq_nor2

* PHASE A
XLA go b enb a vlogic gnd seq_latch
XIAB a ab vlogic gnd seq_inv
XIAO ab hs_on vlogic gnd seq_inv wp=4u wn=2u

* ON-TIME RAMP
* The resistor stays tied to LX, so it loads OUT by 1.2 uA in phase C.
* rppd is used for its 10% spread and flat temperature curve, and its length is held down because its distributed capacitance slows the ramp.
XRT lx x gnd rppd w=0.5u l=973u                         $ 500 kohm
XCT x gnd cap_cmim w=17u l=17u                          $ sets the on-time
XMR x ab gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1         $ holds X low outside phase A
XIX x xb vlogic gnd seq_inv wp=4u wn=0.5u lenn=2u       $ trips near 0.65 V
XIX2 xb xhi vlogic gnd seq_inv

* PHASE B
XLB xhi bend enb b vlogic gnd seq_latch
XIBB b bb vlogic gnd seq_inv
XIBO bb ls_on vlogic gnd seq_inv wp=4u wn=2u
XDBL b blank blank_c ibias vlogic gnd seq_delay wsrc=10u
XCBL vlogic blank_c vlogic vlogic sg13_hv_pmos w=2u l=2u ng=1   $ 30 ns blanking cap
XGZ zc blank zcb vlogic gnd seq_nand2
XDTO b tmo tmo_c ibias vlogic gnd seq_delay wsrc=1u
XCTO tmo_c gnd cap_cmim w=13.5u l=13.5u                 $ 3 us timeout
XITO tmo tmob vlogic gnd seq_inv
XGE zcb tmob bend vlogic gnd seq_nand2

* PULSE IN PROGRESS
XLP a done enb p vlogic gnd seq_latch
XIPB p pb vlogic gnd seq_inv
XIPO pb zcd_en vlogic gnd seq_inv wp=4u wn=2u

* PULSE DONE
XGD1 p sw2_off pd_n vlogic gnd seq_nand2
XGD2 pd_n a b done_set vlogic gnd seq_nor3
XLD done_set a enb done vlogic gnd seq_latch
XIDB done doneb vlogic gnd seq_inv
XIDO doneb pulse_done vlogic gnd seq_inv wp=4u wn=2u

* STROBE
XDS1 done s5 s5_c ibias vlogic gnd seq_delay wsrc=25u
XDS2 done s15 s15_c ibias vlogic gnd seq_delay wsrc=12u
XCS2 vlogic s15_c vlogic vlogic sg13_hv_pmos w=2u l=1u ng=1   $ strobe end
XIS s5 s5b vlogic gnd seq_inv
XGS s5b s15 strobe vlogic gnd seq_nor2

* WAIT
XDW done wait wait_c ibias vlogic gnd seq_delay wsrc=4.2u
XCW wait_c gnd cap_cmim w=7u l=7u                       $ 250 ns wait
XIW wait waitb vlogic gnd seq_inv
XGW done waitb ready vlogic gnd seq_nand2

* TIMEOUT FLAG
XLT tmo a enb tflag vlogic gnd seq_latch
XITB tflag tflagb vlogic gnd seq_inv
XITF tflagb timeout vlogic gnd seq_inv wp=4u wn=2u

* CALIBRATION ARM
XLR cal_pulseb a enb arm vlogic gnd seq_latch

* WIRE LOADS
C1 x gnd 3f
C2 a gnd 5f
C3 b gnd 5f
C4 p gnd 5f
C5 done gnd 5f
C6 ibias gnd 10f
.ends sequencer
