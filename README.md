# taubuck

taubuck is a micropower step-down converter macro on IHP SG13G2 for an implantable
neural-recording SoC. It runs from a 2.0 to 3.3 V primary cell and makes a 0.6 V rail for a
low-noise amplifier of about 92 uA (6.5 kohm), with an external 100 uH inductor (4 ohm) and a
100 nF capacitor. It works in discontinuous conduction with pulse-frequency bursts. At enable
it calibrates its zero-crossing detector: a polarity latch reads the switch node just after
SW2 opens, and a successive-approximation search with a majority of five votes a bit sets the
detector's 5-bit trim, so that SW2 opens at zero inductor current with the loop delay included.

```
          VIN                                                     L 100 uH, 4 ohm
           |                                                   +---/\/\/\---+---- OUT (0.6 V)
     +-----+------+       +--------------+     LX   pad        |            |
     |   bias     |       | power_stage  |----------[]--------+           === 100 nF
     | beta mult. |       | SW1  SW2     |                                  |
     | bias_ok    |       | damping LX-OUT                                 GND
     +--+--+--+---+       +---^-----^----+
        |  |  |               |hs_on|ls_on   sw2_off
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

The logic's `run` output releases the sequencer once the bias and the comparator have settled,
and EN low resets the logic, and through `run` the sequencer, at once. The power stage also
takes EN directly and holds both switches off while it is low.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vin` | supply | 2.0 to 3.3 V | battery, power stage and analog blocks |
| `vlogic` | supply | 1.08 to 1.32 V | sequencer, logic, low side of the level shifters |
| `gnd` | ground | | one ground for both supplies |
| `lx` | output | -0.7 V to VIN + 0.7 V | switch node to the inductor |
| `out` | input | 0.6 V | output sense, at the capacitor |
| `vref` | input | 0.6 V | reference from the SoC |
| `clk` | input | VLOGIC | 1 MHz, used during calibration only; it must run from before EN rises until `cal_done` is high |
| `en` | input | VLOGIC | enable; low resets the logic, the sequencer and the bias |
| `cal_done` | output | VLOGIC | calibration finished |
| `trim[4:0]` | output | VLOGIC | calibrated detector code, for test |

## Results

This is the first cut: every block is transistors on sg13_hv devices with estimated wire
loads, the logic is its RTL co-simulated in ngspice, and nothing is drawn yet, so every figure
is from the schematic. The limits are the specification's.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Bias reference current after a VIN ramp (1 us and 1 ms) | at least 25 nA | 34.6 nA (ss_cold) to 97.0 nA (ff_hot) | schematic, `signoff sim signoff/taubuck.toml bias_startup`, all corners |
| Inductor peak of the first pulse, on-time generator | 2 mA +-20% | 1.76 mA (2.0 V) and 2.11 mA (3.3 V) at tt; 3.26 and 3.40 mA at ss_cold; 2.64 mA at ff_hot 3.3 V | schematic, `signoff sim signoff/taubuck.toml ontime`, all corners |
| Enable to `cal_done`, 0.5 V precharge, 6.5 kohm, VIN 3.0 V | at most 50 us | 33.3 us (EN at 5.0 us, `cal_done` at 38.3 us) | schematic, full-length regulation run at tt (run A below) |
| Calibration search | five decisions, majority of five | 15 pulses, three agreeing votes a bit, codes 16, 24, 20, 18, 19, final code 19 | schematic, run A |
| Output before each burst in regulation, 6.5 kohm | VREF +-20 mV | about 0.597 to 0.598 V, estimated from LX while the damping switch holds it at OUT | schematic, run A |

The whole-circuit rows of sign-off are open. Each whole-circuit run in CI is bounded at
20,000 time points, about the 8 CPU minutes a run that the plan allows, and that budget ends
near 16 us, before calibration starts. `make` runs the regulation bench at tt with the budget
raised. The open items and their reasons are in `signoff/pending`.

## Simulation cost

We ran the regulation bench once at full length at tt (VIN 3.0 V, 6.5 kohm), outside
sign-off and with the point budget lifted, on one thread while other runs shared the machine
(run A). The sequence in its waveforms is as planned: `bias_ok` rises 0.1 us after EN,
`run` releases the sequencer at 13.3 us, soft start ends and `cal_mode` rises at 20.3 us, and
the five SAR decisions end with `cal_done` at 38.3 us. Regulation then runs in bursts of two
pulses every 9.0 us, and LX settles onto OUT within 1 us of each burst. The run's own
waveform table was not written, because a `let` line in the deck used a bracketed parameter
inside `.control` (mended since), so its valley, ripple, detector current, efficiency and
shoot-through figures were not measured. A full-length startup run at 150 uA was lost when
a profiling copy of its deck restarted after its last stop (see the design failures).

| Run | Simulated | Time points | Points a us | CPU minutes |
|---|---|---|---|---|
| run A, regulation at tt, 6.5 kohm, full length | 110 us | 209,257 | 1,900 (3,000 to 4,100 during calibration, 1,100 to 1,300 in regulation) | 76.4 |
| each whole-circuit run of an earlier CI run, cut at a budget of 30,000 points | 18 to 20 us | 37,600 to 38,900 counted | about 2,000 | 10 to 16 |
| `ontime` block bench, 6 us | 6 us | about 10,000 | about 1,700 | about 3 |

Each time point costs 17 to 22 ms with about 600 PSP devices, and the 2 ns step cap alone gives
500 points a microsecond. A whole-circuit run therefore costs about ten times the 8 CPU
minutes that the plan allows, and the corners cannot be closed in CI until the simulation
cost comes down. The earlier CI run (`.ci/run` on a clean clone, budget 30,000 points, with
two full-length runs sharing the 8 cores) was stopped after 77 minutes, with the idle run still
going: its deck resumed past the budget, which is mended. The budget is now 20,000 points.
`.ci/run` has not been run whole on the final tree.

## Tools

The project needs these tools, all installed on the project's machines:

- `signoff`, the project's sign-off command. It runs every bench at every corner and holds
  each figure to the specification. Only its last line `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and the Icarus co-simulation bridge, Icarus Verilog 13, and the
  IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy and pytest.

## Use

```
make          # builds the logic and runs the whole circuit at the typical corner
make test     # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what these commands need and runs `make test`. The figures not met yet,
and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `taubuck.spice` |
| `rtl/` | `cal_ctrl.sv`, the calibration logic |
| `benches/` | whole-circuit decks, the bias start-up deck, the board around the macro, block decks in `blocks/` |
| `taubuck/` | measurement code called by the benches (`python3 -m taubuck.post BENCH`) |
| `tests/` | unit tests of the measurement code, and the planted faults in `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design failures |
