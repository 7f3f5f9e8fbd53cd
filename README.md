# taubuck

taubuck is a micropower step-down converter macro on IHP SG13G2 for an implantable
neural-recording SoC. It runs from a 2.0 to 3.3 V primary cell and makes a 0.6 V rail for a
low-noise amplifier of about 92 uA (6.5 kohm), with an external 100 uH inductor (4 ohm) and a
100 nF capacitor. It works in discontinuous conduction with pulse-frequency bursts, which keep
switching content out of the amplifier's 200 Hz to 5 kHz band. At enable it calibrates its
zero-crossing detector: a polarity latch reads the switch node just after SW2 opens, and a
successive-approximation search with a majority of five votes a bit sets the detector's 5-bit
trim, so that SW2 opens at zero inductor current with the loop delay included.

```
          VIN                                                     L 100 uH, 4 ohm
           |                                                   +---/\/\/\---+---- OUT (0.6 V)
     +-----+------+       +--------------+     LX   pad        |            |
     |   bias     |       | power_stage  |----------[]--------+           === 100 nF
     | beta mult. |       | SW1  SW2     |                                  |
     | bias_ok    |       | damping LX-OUT                                 GND
     +--+--+--+---+       +---^-----^----+
        |  |  |               |hs_on|ls_on   sw2_off, trip
        |  |  |           +---+-----+------------+        +-----------------+
        |  |  +---------->|      sequencer       |<-------| comparator      |<-- OUT, VREF
        |  |              | on-time, phase B,    | cmp_low| start-up offset |
        |  |              | strobe, wait, arm    |        +-----------------+
        |  |              +--+------+-------+----+
        |  |      zcd_en     |   zc |strobe |pulse_done, timeout
        |  +-->+---------+<--+      |       v
        |      |  zcd    |----------+  +----------------+      +-------------------+
        |      | 5b trim |<------------| polarity_latch |-late>| cal_ctrl (RTL)    |<-- CLK, EN
        |      +---------+   trim[4:0] +----------------+      | SAR, majority of 5|--> cal_done
        +--------------------------------------------------->  +-------------------+
```

Each pulse has three phases. SW1 connects LX to VIN (phase A) until an RC ramp from LX, divided
by two MIM capacitors, crosses VREF at a comparator on VIN, whose latch (`trip`) turns SW1 off
and closes SW2 in the power stage directly. The peak current then follows neither VLOGIC nor the
device corner. SW2 connects LX to ground until the detector sees the current reach its trimmed
threshold (phase B), and a damping switch then ties LX to OUT (phase C). The sequencer waits
about 250 ns and fires another pulse while the comparator reports OUT below VREF, so pulses come
in bursts. During calibration the logic forces one pulse a clock instead, and the latch votes on
each.

The logic's `run` output releases the sequencer once the bias and the comparator have settled.
EN low resets the logic, the sequencer and the bias at once, and the power stage holds both
switches off while EN is low. A power-on reset on VLOGIC is combined with EN, so the macro also
starts from reset with EN tied to VLOGIC if VLOGIC rises within 20 us. With a 1 ms rise the reset
fails (none at 70 C, repeated releases at 0 and 27 C), so with a slower rail EN must be held low
until VLOGIC is up.

The latch samples LX at a set time after SW2 opens: sooner, the kick of SW2's falling gate
holds LX below ground, and later the LX ring lifts it toward twice OUT. The strobe follows
SW2's gate through an RC of the kit's rppd and MIM on VIN. The search ends on the last code
read early, so SW2 opens between the latch's flip point and one trim step above it. The trim's
weights (3, 6, 11, 21 and 41 units) are a little under binary, so that mismatch makes adjacent
codes overlap rather than leave gaps.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vin` | supply | 2.0 to 3.3 V | battery, power stage and analog blocks |
| `vlogic` | supply | 1.08 to 1.32 V | sequencer, logic, low side of the level shifters |
| `gnd` | ground | | one ground for both supplies |
| `lx` | output | -0.7 V to VIN + 0.7 V | switch node to the inductor |
| `out` | input | 0.6 V | output sense, at the capacitor |
| `vref` | input | 0.6 V | reference from the SoC |
| `clk` | input | VLOGIC | 1 MHz, needed from before EN rises until `cal_done` is high |
| `en` | input | VLOGIC | enable; low resets the logic, the sequencer and the bias; tie to VLOGIC only if VLOGIC rises within 20 us |
| `cal_done` | output | VLOGIC | calibration finished |
| `trim[4:0]` | output | VLOGIC | calibrated detector code, for test |

## Results

The limits are the specification's and the project's own rows, held at tt (3.0 V, 1.2 V,
27 C), ss_cold (ss, 2.0 V, 1.08 V, 0 C, worst-case passives) and ff_hot (ff, 3.3 V, 1.32 V,
70 C, best-case passives). Rows that name a VIN range run at 2.0 and 3.3 V at each corner.
"Transistors" means every block on sg13_hv devices with the detector and the polarity latch as
their extracted layouts (capacitance only) and every other block as its schematic with
estimated wire loads. The logic is its RTL co-simulated in ngspice. Every row at every corner
is in `doc/datasheet_rows.rst`, and the rows not met are in `signoff/pending`.

Results of run E5, the `.ci/run` of commit 7f0bdd5 on a clean clone with an empty HOME. It ended
SIGNOFF PASS for `polarity_latch`, `taubuck` and `zcd`, with the three planted faults of
`taubuck` caught. The noise of the output is estimated from the comparator's `.noise` at about
-90 dBV in band (`doc/datasheet.rst`).

| Row | Limit | Result over the corners | From |
|---|---|---|---|
| Output valley into 6.5 kohm, tt, 3.0 V (`regulates_tt`) | VREF +-20 mV | -2.3 mV | transistors |
| The same at both VIN ends (`regulates`) | VREF +-20 mV | -3.2 to -1.6 mV | transistors |
| Valley after steps to 150 uA and to 40 uA (`valley`) | VREF +-20 mV | -4.5 to -2.3 mV worst a run; 150 uA -4.5 to -2.1 mV, 40 uA -1.8 to -0.7 mV | transistors |
| Valley at 150 uA, 8 mismatch samples (`valley_mismatch`) | VREF +-20 mV | -4.8 to +6.3 mV | transistors |
| Ripple at 92 uA (`ripple`) | at most 45 mV | 5.7 to 11.2 mV | transistors |
| Current at SW2 turn-off after calibration (`zcd_current`) | -90 to +150 uA | -6.3 to +99.6 uA | transistors |
| The same at 150 uA, 8 mismatch samples (`zcd_current_mismatch`) | -90 to +150 uA | +29.3 to +118.6 uA | transistors |
| Efficiency into 6.5 kohm, VIN and VLOGIC power (`efficiency`) | at least 60% | 61.4% (ff_hot, 3.3 V) to 87.0% | transistors |
| The same at ff, 3.3 V and VLOGIC 1.08 V, 0 and 70 C (`efficiency_low_vlogic`, project row) | at least 60% | 60.9% (0 C) and 61.5% (70 C) | transistors |
| Efficiency at tt (`efficiency_stretch`, stretch) | at least 70% | 73.3% | transistors |
| Enable to `cal_done`, 0.5 V precharge, 150 uA (`calibration_time`) | at most 50 us | 27.8 to 41.8 us | transistors |
| Final calibration code (`trim_code`) | 1 to 30 | 17 and 18 at tt, 14 at ss_cold, 19 at ff_hot | transistors |
| Idle VIN current, no load, tt, 3.0 V (`idle_current`) | at most 2.5 uA | 0.623 uA | transistors |
| Bias reference after a 1 us and a 1 ms VIN ramp (`bias_startup`) | at least 25 nA | 34.6 to 97.0 nA | schematic |
| Enable to regulation from 0 V at 92 uA (`startup_model`) | at most 1 ms | 86 to 95 us | model |
| Output content 200 Hz to 5 kHz at 40 and 150 uA (`inband`, `inband_stretch`) | at most -50 dBV (stretch -60) | -203 to -105.5 dBV, noiseless | model |
| Model efficiency against the transistors (`model_agreement`) | within 4 points | 0.03 to 1.20 points | model and transistors |
| Current at SW2 turn-off after a start from 0 V (`zcd_current_model`) | -90 to +150 uA | -12.1 to +37.2 uA | model |
| Logic bench around the model, 36 cases (`logic_bench`) and reset test, 15 cases (`logic_reset`) | no failure, no unknown output | 0 and 0 | RTL in Icarus |
| `cal_ctrl` through the OpenROAD flow (`flow_routing`, `flow_setup`, `flow_hold`) | 0 violations, slack at least 0 | 0; 199.6 ns; 0.179 ns | routed netlist |
| Inductor peak of a three-pulse burst (`ontime_peak`) | 1.6 to 2.4 mA | 1.764 to 2.381 mA | transistors |
| Phase B of each pulse (`phase_b`) and pulses with no detector trip (`detector_trips`) | at least 150 ns; none | 226 to 386 ns; 0 | transistors |
| Internal nodes of the power stage and sequencer past their rails (`node_excursion`, `node_excursion_high`) | within 150 mV | -111 to +96 mV | transistors |
| Latch flip point, both rails low and both high (`latch_flip_low_rails`, `latch_flip_high_rails`) | +-20 uA | +3.7 to +17.7 uA; -14.8 to -4.0 uA | transistors |
| SW1 and SW2 on together (`shoot_through`) | none | 0 ns | transistors |
| EN dropped in phase A, phase B or calibration (`en_drop_off`, `en_drop_out`) | off within 20 ns; OUT below 0.65 V | 0 to 6.8 ns; at most 0.553 V | transistors |
| Power-on reset with EN tied to VLOGIC, VLOGIC ramped over 20 us (`por_release`, `por_switching`, `por_reset`) | 0.55 to 1.05 V; no switching; reset state | 0.71 to 1.02 V; 0 ns; 0 | transistors |
| Detector threshold on codes 0 and 31 (`trim_low`, `trim_high` of `signoff/zcd.toml`) | at most -11 mV; at least +4.5 mV | -16.2 to -12.8 mV; +5.3 to +8.3 mV | extracted layout, real bias |
| Latch decision time, 0.3 V swing (`decision` of `signoff/polarity_latch.toml`) | at most 10 ns | 3.3 to 8.2 ns | extracted layout |

CI cost in that run: 350 CPU minutes from the OS (aim 200) and 60 minutes of wall time on 8 cores, over 153 runs and 2.69 million time points, of which 2.17 million are whole-circuit. The longest run is the idle record (318,714 points). What holds the rest is in `signoff/pending` (`ci_cost`).

## Use

```
make            # builds and runs the regulation bench at the typical corner
make build      # the logic, the layouts, and the detector's extraction with its units merged
make test       # unit tests, then signoff run on each configuration in signoff/
make datasheet  # doc/datasheet_rows.rst from a run's values.csv (VALUES=..., RUN="run ...")
make layout     # draws the detector and the polarity latch into build/gds (doc/layout.rst)
make pictures   # redraws doc/zcd.png and doc/polarity_latch.png from the GDS
make crossings  # block benches at the crossings of the ranges, outside CI (doc/crossings.rst)
make idle       # idle current over the full-length no-load record, about 800,000 points
make reviews    # whole-circuit runs of the open review items, outside CI (doc/design_review.rst)
make flow       # the calibration logic through the OpenROAD flow into build/flow
make plots      # the model bench at tt, then the datasheet's curves into doc/
make noise      # the comparator's input-referred noise from .noise at the three corners
```

`.ci/run` installs what these commands need, runs `make test`, prints the open items of
`signoff/pending` and ends with CI's CPU total from the OS. `python3 -m taubuck.cost FOLDER...`
gives the time points of every run, split between pulses and quiet time.

## Tools

- `signoff`, the project's sign-off command. It runs every bench at every corner and holds
  each figure to the specification. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and the Icarus co-simulation bridge, Icarus Verilog 13, and the
  IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy and pytest, and a Python with KLayout's `klayout.db` module for the
  layout scripts (`$PYTHON_EXE`, or the `klayout` package that `.ci/run` installs).
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, for the calibration
  logic's flow.
- matplotlib, for `make plots` only.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `taubuck.spice` |
| `rtl/` | `cal_ctrl.sv`, the calibration logic |
| `model/` | the real-number model of the converter and the testbench that runs it from enable |
| `flow/` | the OpenROAD flow's configuration, constraints and the script that runs and times it |
| `benches/` | whole-circuit decks, the board around the macro, block decks in `blocks/`, the logic's testbenches in `logic/` |
| `configs/` | sign-off configurations that only make targets use: crossings, reviews, full-length idle, noise |
| `taubuck/` | measurement code for the benches, the model's driver, the spectrum, the logic runner, the datasheet's curves and table, the cost report and the merge of the detector's units |
| `tests/` | unit tests, their inputs in `cases/`, and the planted faults in `faults/` |
| `layout/` | the klayout.db scripts that draw the detector and the polarity latch |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review, the design failures, the crossing runs and the drawn blocks |
