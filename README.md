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
takes EN directly and holds both switches off while it is low. A power-on reset on VLOGIC
(`por`) is combined with EN, so that the macro also starts from reset with EN tied to VLOGIC.
In DC sweeps of the block at tt, ss_cold and ff_hot it releases at 0.50 to 0.84 V of VLOGIC,
with up to 70 mV of hysteresis, and draws 0.06 to 0.18 uA from VLOGIC. On a 20 us ramp its
capacitor delays the release to 0.71 to 1.02 V (block runs at the same corners).

The polarity latch must sample LX at a set time after SW2 opens. Sooner, the kick of SW2's
falling gate holds LX below ground, and later the LX ring lifts it toward twice OUT, so either
way the latch misreads the residual current. The power stage therefore gives a `sample` flag
that follows SW2's gate through an RC of the kit's rppd and MIM on VIN, read near VIN/2, and
the sequencer passes it to the latch as the strobe once phase B has ended. On the `latch_flip`
bench the strobe comes 3.0 to 5.3 ns after SW2's gate passes VIN/2, and the latch's reading
flips between -17.1 and +16.5 uA over tt, ss_cold and ff_hot with both ends of VIN and VLOGIC.
The search ends on the last code read early, so SW2 then opens between the flip point and one
trim step above it. The trim's weights (3, 6, 11, 21 and 41 units) are a little under binary,
so that mismatch makes adjacent codes overlap rather than leave gaps.

The datasheet (`doc/datasheet.rst`) gives every row at every corner with the run that made
it, the main curves, the noise estimate and the rows not met.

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

Every block is transistors on sg13_hv devices, and the logic is its RTL co-simulated in
ngspice. The detector and the polarity latch, the core, are drawn (`doc/layout.rst`) and
simulate as their extracted layouts, capacitance only; the other blocks carry estimated wire
loads. In the detector's extraction the 132 units of NR, NM and the trim sinks are merged
into one device with a multiplier for each of the seven (`taubuck/merge.py`, run by
`make build`). That gives the same thresholds and delay as Magic's netlist at about half its
cost a time point. The limits are the specification's. The corners
are those of `signoff/corners.toml`.

The figures below come from run W2, the `.ci/run` of commit d161bcd on a clean clone with an
empty HOME, except where the run column names another. Run W3, the `.ci/run` of 071d5fb,
gave every figure of W2 again, value for value. Every transistor figure of W2 is the
same, value for value, as in run T2, the `.ci/run` of a8a0c7b, so the rows below that name T2
hold for both. Every whole-circuit run completed
at every corner. Whole-circuit figures use the drawn detector and polarity latch as extracted
and every other block as its schematic. Rows not met stand in `signoff/pending`.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output valley before each burst, 6.5 kohm, typical corner (row regulates_tt) | VREF +-20 mV | -2.2 mV at tt, 3.0 V | run T2 |
| Output valley before each burst, 6.5 kohm, VIN 2.0 and 3.3 V | VREF +-20 mV | -1.8 to -2.3 mV at tt; -3.0 to -3.1 mV at ss_cold; -1.4 to -1.6 mV at ff_hot | run T2 |
| Output valley at 40 and 150 uA, VIN 2.0 and 3.3 V | VREF +-20 mV | -1.1 to -3.3 mV at tt; -1.5 to -4.3 mV at ss_cold; -0.6 to -2.3 mV at ff_hot | run T2 |
| Ripple, 6.5 kohm | at most 45 mV | 5.7 to 6.6 mV at tt; 8.6 to 10.3 mV at ss_cold; 5.1 to 5.4 mV at ff_hot | run T2 |
| Inductor current at SW2 turn-off after calibration, 6.5 kohm, core extracted | -90 to +150 uA | +0.4 to +66.9 uA at tt; +58.8 to +94.3 uA at ss_cold; -1.7 to +6.6 uA at ff_hot | run T2 |
| The same with mismatch, 8 samples at tt, 150 uA | -90 to +150 uA | -22.8 to +70.4 uA | run T2 |
| Current at which the latch's reading flips, VIN and VLOGIC ends (project row latch_flip) | +-20 uA | -9.6 to +7.3 uA at tt; -4.3 to +17.8 uA at ss_cold; -15.6 to +3.5 uA at ff_hot | run T2 |
| Efficiency into 6.5 kohm, VIN and VLOGIC power, core extracted | at least 60% | 69.2% (3.3 V) to 83.3% (2.0 V) at tt; 75.1% to 86.8% at ss_cold; 62.2% to 78.9% at ff_hot | run T2 |
| SW1 and SW2 on together | none | 0 ns at tt | run T2 |
| Enable to `cal_done`, 0.5 V precharge, 150 uA | at most 50 us | 35.8 and 36.8 us at tt; 40.8 and 42.8 us at ss_cold; 27.8 and 28.8 us at ff_hot | run T2 |
| Final calibration code | 1 to 30 | 18 at tt; 14 at ss_cold; 19 at ff_hot; 12 to 25 over the mismatch samples | run T2 |
| Valley of the bursts once OUT is back at VREF, with mismatch | VREF +-20 mV | -10.8 to +1.2 mV over 8 samples | run T2 |
| Idle VIN current, no load, tt, 3.0 V | at most 2.5 uA | 0.612 uA over one whole no-load period | run T2 |
| The same over the full-length record (`make idle`) | at most 2.5 uA | 0.609 uA, schematic detector | run Q2 |
| Both switches off after EN falls in phase A, phase B or calibration | within 20 ns | 0 to 5.1 ns at every corner | run T2 |
| OUT after EN falls | below 0.65 V | at most 0.549 V | run T2 |
| VLOGIC at which the power-on reset releases, 20 us ramp, EN tied to VLOGIC | 0.55 to 1.05 V (project row) | 0.90 V at tt, 1.02 V at ss_cold, 0.71 V at ff_hot; no switch on before release, calibration from reset | run T2 |
| Bias reference current after a VIN ramp (1 us and 1 ms) | at least 25 nA | 34.6 nA (ss_cold) to 97.0 nA (ff_hot) | run T2 |
| Inductor peak of the pulses of a three-pulse burst, on-time generator | 2 mA +-20% | 1.66 to 1.94 mA at tt; 2.06 and 2.43 mA at ss_cold (over at 3.3 V); 1.59 to 1.78 mA at ff_hot (under at 2.0 V) | run T2 |
| Phase B of each pulse of that burst (project row phase_b) | at least 150 ns | 243 to 275 ns at tt; 334 to 394 ns at ss_cold; 213 to 228 ns at ff_hot | run T2 |
| Lowest and highest internal node of the power stage and the sequencer over a pulse | within 150 mV of its rails | -105 to +95 mV at every corner and VIN end | run T2 |
| Efficiency at typical (stretch) | at least 70% | 72.7% | run T2 |
| Enable to regulation (VREF - 20 mV after `cal_done`) from 0 V at 92 uA, model (row startup_model) | at most 1 ms | 97.5 to 106 us at tt; 93 to 97 us at ss_cold; 94.5 to 99 us at ff_hot | run W2 |
| Output content 200 Hz to 5 kHz at 40 and 150 uA, model, noiseless (rows inband and inband_stretch) | at most -50 dBV (stretch -60 dBV) | -139.5 to -99.3 dBV at tt; -151.3 to -120.2 dBV at ss_cold; -158.5 to -129.4 dBV at ff_hot | run W2 |
| The same, estimate of the comparator's noise from `.noise` | | about -91 dBV (27 to 31 uV rms) | run N, `doc/datasheet.rst` |
| Model efficiency against the transistors into 6.5 kohm (row model_agreement) | within 4 points | 0.16 points at tt (72.5% and 72.7%); 1.04 at ss_cold (87.9% and 86.8%); 0.60 at ff_hot (62.8% and 62.2%) | run W2 |
| Inductor current at SW2 turn-off after a start from 0 V at 92 uA, model (project row zcd_current_model) | -90 to +150 uA | +16.0 to +52.3 uA at tt; -12.2 to +10.5 uA at ss_cold; -4.5 to +15.9 uA at ff_hot | run W2 |
| Failures of the logic bench around the model, 36 cases and 437 checks (row logic_bench) | none | 0, no listed miss | run W2 |
| Unknown outputs after reset in Icarus, 15 cases (row logic_reset) | none | 0 | run W2 |
| `cal_ctrl` through the stock OpenROAD flow: route violations, worst setup and hold slack at slow and fast corners with a 5% derate (rows flow_routing, flow_setup, flow_hold) | 0, at least 0, at least 0 | 0; 199.63 ns (the 200 ns bound on EN, slow corner); 0.179 ns (fast corner); 321 cells, core 9,859 um2 | run W2 |
| Polarity latch, strobe to decided `late` for a 0.3 V swing (row decision of `signoff/polarity_latch.toml`) | at most 10 ns | 4.64 ns at tt, 8.24 ns at ss_cold, 3.27 ns at ff_hot | extracted layout, `signoff run signoff/polarity_latch.toml` |
| Detector threshold at code 0 and code 31 (rows trim_low and trim_high of `signoff/zcd.toml`) | at most -11 mV and at least +4.5 mV | -13.1 and +6.4 mV at tt, -14.0 and +5.4 mV at ss_cold, -13.4 and +7.8 mV at ff_hot | extracted layout, run T2 and run U |

Runs T2 and W2 ended SIGNOFF PASS for polarity_latch and zcd and SIGNOFF OPEN for taubuck,
where `ontime_peak` is the one row open. In W2 the three planted faults of taubuck were caught.
Run W, the `.ci/run` of 61fb932, gave the same rows but failed its fault check: the on-time
fault's pulse bench could not measure at ff_hot and 2.0 V (design failures, Model and flow),
which d161bcd mends. Run T, the
`.ci/run` of 5bd38cf before the blanking was lengthened, differed from these figures in
`ontime_peak`, where a pulse cut short at the blanking peaked at 2.35 mA at ff_hot and 3.3 V
(DR44), by up to 4 mV in the highest internal node, and by up to 0.7 uA in the currents at SW2
turn-off and at the latch's flip point. Run Q2 is
`make idle` on commit 22f1807, before the detector was drawn. Run U is
`signoff run signoff/zcd.toml` on 00c5f9d (`doc/layout.rst`).

The figures of every row at every corner, and the rows still open with their reasons, are in
the sign-off report of the CI run (`build/signoff/taubuck/report.json` and
`build/signoff/taubuck/spec/table.md`) and in `signoff/pending`.

## Simulation cost

A whole-circuit run starts from a precharged output, enables the macro 0.5 us after the
supplies, calibrates, and ends once the bursts that its figures need are recorded. The SoC
stops CLK at the end of the period in which `cal_done` rises. A point budget in each deck only
guards against a runaway run. `python3 -m taubuck.cost FOLDER` gives each run's CPU time, its
time points, and how many fall inside each pulse and in each quiet microsecond.

| Run | Simulated | Points (with rejected) | Pulses | Points a pulse | Points a quiet us | CPU minutes |
|---|---|---|---|---|---|---|
| first cut, regulation at tt, 3.0 V, 110 us (run A) | 110 us | 209,257 | 44 | about 2,560 | about 625 | 76.4 |
| D1, regulation at tt, 3.0 V | 78 us | 82,290 | 39 | 1,041 | 553 | 16.8 |
| D2, regulation at tt, 2.0 V | 83 us | 89,056 | 45 | 1,007 | 552 | 19.3 |
| D3, regulation at tt, 3.3 V | 78 us | 81,383 | 38 | 1,046 | 553 | 17.1 |
| D4, startup at tt, 2.0 V | 78 us | 101,707 | 61 | 1,001 | 578 | 22.9 |
| D5, startup at tt, 3.3 V | 75 us | 95,790 | 54 | 1,036 | 577 | 21.3 |
| D1 to D5 with `xtrtol=3` | 75 to 83 us | 97,789 to 127,050 | 38 to 61 | 1,267 to 1,317 | 571 to 608 | 19.6 to 27.4 |
| F, regulation at tt, 6.5 kohm, three VIN (precharge dropped) | 94 to 100 us | 112,905 to 120,310 | 60 to 68 | 1,010 to 1,049 | 552 to 556 | 22.8 to 25.6 |
| G, regulation at tt, 6.5 kohm, three VIN (starts at the precharge, uic) | 69 to 73 us | 65,334 to 70,771 | not read | not read | not read | not read |
| F, regulation at ss_cold, 6.5 kohm | 70 and 113 us | 58,848 and 89,515 | 21 and 25 | 1,035 and 1,098 | 550 and 556 | 11.1 and 16.1 |
| F, regulation at ff_hot, 6.5 kohm (stopped) | 60 and 30 us | 69,629 and 34,877 | 36 and 15 | 991 and 1,141 | 571 and 648 | 14.4 and 7.3 |
| S, regulation at tt, 3.0 V, 6.5 kohm | 70 us | 67,641 | 27 | 1,089 | 556 | 5.1 |
| S, regulation at ff_hot, 6.5 kohm, 2.0 and 3.3 V | 64 and 64 us | 66,626 and 67,722 | 30 and 30 | 1,031 and 1,053 | 563 and 565 | 5.2 and 5.3 |
| F, startup at tt and ss_cold | 63 to 69 us | 67,656 to 93,563 | 32 to 57 | 1,003 to 1,061 | 579 to 594 | 12.2 to 18.7 |
| F, startup with mismatch, 8 samples | 62 to 100 us | 83,405 to 137,009 | 48 to 79 | 977 to 1,075 | 587 to 605 | 16.6 to 28.3 |
| F, en_drop, 9 runs | 13 to 19 us | 12,748 to 17,257 | | | | 1.6 to 2.6 |
| F, idle, bounded | 30 us | 36,928 | 18 | 1,071 | 625 | 6.8 |
| G, the whole `.ci/run` of c0d1307 | | | | | | exit 0, SIGNOFF OPEN; started 15:23, ended by 16:12 (under 49 minutes of wall time); CPU not read |
| F, the whole `.ci/run` | | | | | | 381 CPU minutes, 50 minutes of wall time on 8 cores |
| I, `signoff run signoff/taubuck.toml -j 7` of 1695489 | | | | | | spec check 1,435 s (24 minutes) of wall time on 7 cores |
| J, the whole `.ci/run` of aac6d9f on a clean clone | | | | | | exit 0, SIGNOFF PASS for polarity_latch and SIGNOFF OPEN for taubuck; 182 CPU minutes over 64 runs, none over 9.2, and 23.6 minutes of wall time on 8 cores (20:28:55 to 20:52:32) |
| H1, regulation at tt, 3.0 V, 6.5 kohm (uic) | 65.5 us | 62,324 | 25 | 1,078 | 558 | 6.0 |
| H2, startup at tt, 3.3 V (uic) | 65.7 us | 86,393 | 49 | 1,039 | 589 | 7.8 |
| H3, por at tt, ss_cold and ff_hot | 21.5 to 29.8 us | 13,543 to 18,234 | 1 | 809 to 889 | 573 to 580 | 0.9 to 1.2 |
| R1 and R2, the five review runs of `make reviews` at tt | 34.6 to 140 us | 39,098 to 152,236 | 17 to 99 | 1,012 to 1,123 | 542 to 647 | 3.8 to 16.8 |
| M1, startup at tt and ff_hot, 2.0 and 3.3 V, merged netlist of f785d85 | 39.5 to 67.6 us (ff_hot 2.0 V stopped) | 54,341 to 92,987 | 31 to 58 | 975 to 1,051 | 595 to 644 | 7.3 to 8.8 |
| M2, regulation at tt 3.3 V, ss_cold 2.0 V and ff_hot 3.3 V, 6.5 kohm, SW1 halved (93aa6eb) | 62.2 to 77.2 us | 63,330 to 64,760 | 21 to 29 | 1,029 to 1,078 | 548 to 566 | 5.1 to 5.8 |
| M2, startup at ff_hot, 2.0 V, SW1 halved | 62.4 us | 90,591 | 59 | 936 | 604 | 8.9 |
| M2, ontime and pulse_rails, three corners and both VIN ends | | 4,145 to 8,321 | | | | 0.2 to 0.5 |
| N, latch_flip, three corners, both VIN and both VLOGIC ends (6c03695) | 12 us of pulses | 21,588 to 23,551 | 12 | | | 1.3 to 1.7 |
| S2, regulation at every corner, 6.5 kohm, 40 and 150 uA (b1a4a8b) | 57.7 to 155.9 us | 60,465 to 109,705 | 18 to 36 | 987 to 1,144 | 531 to 580 | 5.8 to 9.8 |
| S2, startup at every corner and 8 mismatch samples | 58.9 to 68.9 us | 70,653 to 93,647 | 31 to 58 | 945 to 1,134 | 589 to 605 | 6.5 to 9.9 |
| S2, idle at tt, load off after the first comparator-led burst | 465.2 us | 291,584 | 52 | 1,063 | 507 | 20.1 |
| S2, latch_flip, 12 runs | 12 us of pulses | 21,588 to 23,551 | 12 | | | 1.3 to 1.5 |
| S2, en_drop, 9 runs, and por, 3 runs | | 13,469 to 18,443 | | | | 0.9 to 1.4 |
| S2, ontime and pulse_rails, 12 runs | | 4,228 to 8,453 | | | | 0.2 to 0.6 |
| S2, the whole `.ci/run` of b1a4a8b on a clean clone | | | | | | exit 0; 306 CPU minutes over 76 runs, none over 20.1 (the idle run), and 48.9 minutes of wall time on 8 cores (04:21:51 to 05:10:45) |
| P, the whole `signoff run signoff/taubuck.toml -j 7` (6c03695) | | | | | | 332 CPU minutes over 76 runs, 56 minutes of wall time on 7 cores shared with two review runs |
| Q, idle at tt in CI form (22f1807) | 466.9 us | 290,650 | | | | 19.7 |
| Q2, `make idle`, full-length record (22f1807) | 1,470.6 us | 783,861 | | | | 47.5 |
| T2, regulation at every corner, 6.5 kohm, 40 and 150 uA, core extracted (a8a0c7b) | 57.4 to 139.3 us | 62,321 to 94,510 | 18 to 36 | 1,003 to 1,170 | 523 to 581 | 6.2 to 8.4 |
| T2, startup at every corner and 8 mismatch samples | 59.3 to 68.5 us | 71,292 to 95,015 | 31 to 59 | 958 to 1,154 | 590 to 604 | 9.3 to 12.7 |
| T2, idle at tt | 466.5 us | 294,381 | 52 | 1,088 | 507 | 24.0 |
| T2, latch_flip, 12 runs | 12 us of pulses | 21,859 to 23,909 | 12 | | | 1.5 to 2.1 |
| T2, en_drop, 9 runs, and por, 3 runs | | 13,503 to 18,518 | | | | 1.1 to 1.9 |
| T2, ontime and pulse_rails, 12 runs | | 4,244 to 8,668 | | | | 0.3 to 1.0 |
| W2, model bench, 18 runs: on-time, detector, comparator and bias benches, then the model over 42 ms (d161bcd) | 6.2 us of pulses, then 42 ms of model | 6,396 to 8,668 (on-time bench) | 3 | | | 0.40 to 0.57 in the on-time bench; the other benches and the model take seconds |
| W2, agreement bench, 3 runs: the same block benches, the model over 5 ms and the regulation deck into 6.5 kohm | 63.7 to 81.9 us | 67,382 to 68,069 | 22 to 29 | 1,079 to 1,121 | 546 to 564 | 4.92 to 5.11 in the transistor run, 0.42 to 0.54 in the on-time bench |
| W2, logic bench and reset test in Icarus, and the OpenROAD flow of `cal_ctrl` | | | | | | under 0.1 for the logic; the flow 1.2 CPU minutes, 1.1 minutes of wall time |
| W2, the whole `.ci/run` of d161bcd on a clean clone | | | | | | exit 0; 278 CPU minutes of ngspice over 94 runs, none over 18.4 (the idle run), and 46.1 minutes of wall time on 8 cores (13:52:06 to 14:38:14); sign-off's spec check of taubuck 2,495 s |
| W3, the whole `.ci/run` of 071d5fb on a clean clone (the model's bias restart moved into its event loop) | | | | | | exit 0; every figure as in W2, value for value; 343 CPU minutes of ngspice over 94 runs, none over 27.5 (the idle run), and 60.2 minutes of wall time on 8 cores (15:12:06 to 16:12:18); spec check 3,262 s |
| T2, the whole `.ci/run` of a8a0c7b on a clean clone | | | | | | exit 0; 356 CPU minutes over 76 runs, none over 24.0 (the idle run), and 57.6 minutes of wall time on 8 cores (09:15:20 to 10:12:54) |
| T, the whole `.ci/run` of 5bd38cf on a clean clone | | | | | | exit 0; 337 CPU minutes over 76 runs, none over 25.5, and about 58.5 minutes of wall time on 8 cores (08:03:42 to about 09:02) |
| C, ontime at tt, 2.0 and 3.3 V, the detector as Magic extracts it, merged, and as its schematic (5bd38cf) | | 7,284 to 7,764 | 3 | | | 0.96 to 0.98 extracted; 0.48 to 0.60 merged; 0.43 to 0.63 schematic |
| `make` on a clean clone of 70182e7: seven tt regulation runs | 60.3 to 100.4 us | 65,052 to 81,165 | 22 to 36 | 999 to 1,126 | 534 to 572 | 5.6 to 6.7; exit 0 after 405 s of wall time, beside one other run |

Run W2 is `.ci/run` on a clean clone, alone on the 8 cores. It adds the model, agreement,
logic and flow benches and the model's planted fault to the runs of T2, whose time points it
repeats exactly, yet its ngspice runs took 278 CPU minutes against T2's 356 by the same count
(`python3 -m taubuck.cost`). We did not find the cause of that difference in CPU time a point.
The CPU time of the Icarus and OpenROAD runs is not in the 278 minutes. Runs T and T2 are
`.ci/run` on clean clones, each alone on the 8 cores. They are the first
CI runs with the drawn detector, whose wiring (676 fF) and 330 coupling capacitors raise the
cost of a time point. Merged units keep its device count at the schematic's (run C, six
simulations at once on the 8 cores), but a startup run now takes up to 12.7 CPU minutes, over
the 10 minutes aimed at, and the whole CI 57.6 minutes against its 60-minute target. Run S2 is
the `.ci/run` of b1a4a8b on a clean clone, alone on the 8 cores. Runs N and P are
on commit 6c03695: N is `signoff sim signoff/taubuck.toml latch_flip` at the three corners,
with five to six simulations on the 8 cores, and P the sign-off of the macro, whose seven runs
at a time shared the machine with two review runs. Runs Q and Q2 are `signoff
sim` runs of the idle bench on commit 22f1807 on a shared machine, Q as sign-off runs it and Q2
through `make idle`. In run S2 a light-load regulation run takes 6.2 to 9.8 CPU minutes, so the
twelve runs at 40 and 150 uA add about 90 CPU minutes to CI, and the idle run, the longest
single run, about 20.

Runs H are `signoff sim` runs of single benches with the power-on reset and the SW2 shifter
capacitor, and the schematic latch: H1 on commit a301119 (with the 62 nA comparator tail), H2
on 878b8d9 and H3 on db3c338. Runs R1 and R2 are those of the design review's section on review
runs. Four to six simulations shared the 8 cores, and a time point cost about 5.7 ms. Runs M1 are
`signoff sim` runs of the netlist that merged the resized detector, the drawn latch and the
sequencer of 2f4b8b8 (commit f785d85), and runs M2 the same with SW1 halved (commit 93aa6eb),
with five to eight simulations on the 8 cores.

Runs S are development runs of commit 2f4b8b8, one `signoff sim signoff/taubuck.toml regulation`
for each corner and VIN with `--at rload=6.5k`, on one thread each with two to three other
simulations on the machine.

Runs D are development runs of the regulation bench at tt and 3.0, 2.0 and 3.3 V (D1 to D3)
and of the startup bench at tt and 2.0 and 3.3 V (D4, D5), on this tree's netlists with
`xtrtol=7`. They started OUT at 0.53 V (regulation) or 0.5 V (startup) and recorded one burst
more than the committed decks do, and the same runs with `xtrtol=3` gave the same figures to
three digits. Their CPU minutes were taken with eight to twelve simulations sharing the 8
cores, and a time point cost 12 to 13 ms there, as it did in run F. The startup bench is the longest record, because from
the 0.5 V precharge at 150 uA it needs about 26 pulses before `cal_done` and about 20 more to
bring OUT back to VREF before its valleys can be read.

Inside a pulse the points gather at the switching edges, and between pulses the 2 ns step
cap sets about 500 points a microsecond. Caps above 2 ns, looser tolerances and trapezoidal
integration all end in "timestep too small" at some pulse edge. Three changes brought a run
down to about a third of its first cost. The decks stop once their figures are recorded
instead of running a fixed 110 to 170 us. The sequencer (193 to 91 devices) and the power
stage (86 to 55) were redrawn with fewer stages on each path and no node far outside its
rails. ngspice cuts `trtol` to 1 whenever an XSPICE device is present, and the decks now set
`xtrtol=7` to restore the usual value, which nearly halves the points of each pulse.

## Tools

The project needs these tools, all installed on the project's machines:

- `signoff`, the project's sign-off command. It runs every bench at every corner and holds
  each figure to the specification. Only its last line `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and the Icarus co-simulation bridge, Icarus Verilog 13, and the
  IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy and pytest, and a Python with KLayout's `klayout.db` module for the
  layout scripts (`$PYTHON_EXE`, or the `klayout` package that `.ci/run` installs).
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, for the calibration
  logic's flow.
- matplotlib, for `make plots` only (the datasheet's curves); CI does not run it.

## Use

```
make            # builds and runs the regulation bench at the typical corner (about 7 minutes)
make build      # the logic, the layouts, and the detector's extraction with its units merged
make test       # unit tests, then signoff run on each configuration in signoff/
make layout     # draws the detector and the polarity latch into build/gds (doc/layout.rst)
make pictures   # redraws doc/zcd.png and doc/polarity_latch.png from the GDS
make crossings  # block benches at the crossings of the ranges, outside CI (doc/crossings.rst)
make idle       # idle current over the full-length no-load record, about 50 CPU minutes
make reviews    # whole-circuit runs of the open review items, outside CI (doc/design_review.rst)
make flow       # the calibration logic through the OpenROAD flow into build/flow (about 1 minute)
make plots      # the model bench at tt, then the datasheet's curves into doc/ (about 5 minutes)
make noise      # the comparator's input-referred noise from .noise at the three corners
```

`.ci/run` installs what these commands need and runs `make test`. The figures not met yet,
and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `taubuck.spice` |
| `rtl/` | `cal_ctrl.sv`, the calibration logic |
| `model/` | the real-number model of the converter (`taubuck_model.sv`) and the testbench that runs it from enable (`model_tb.sv`) |
| `flow/` | the OpenROAD flow's design configuration, constraints and the script that runs it and times the result (`run.py`) |
| `benches/` | whole-circuit decks, the bias start-up deck, the board around the macro, block decks in `blocks/`, the logic's testbenches in `logic/`, the comparator's noise run (`noise.toml`), the crossing corners (`crossings.toml`), the review runs (`reviews.toml`) and the full-length idle run (`idle_full.toml`) |
| `taubuck/` | measurement code called by the benches (`python3 -m taubuck.post BENCH`, `python3 -m taubuck.rails`), the model's driver (`python3 -m taubuck.model`), the spectrum and efficiency of its records (`spectrum.py`), the logic benches' runner (`python3 -m taubuck.logic`), the datasheet's curves and table (`plots.py`, `datasheet.py`), the cost report (`python3 -m taubuck.cost`) and the merge of the detector's extracted units (`python3 -m taubuck.merge`) |
| `tests/` | unit tests of the measurement code and the merge, their inputs in `cases/`, and the planted faults in `faults/` |
| `layout/` | the klayout.db scripts that draw the detector (`zcd.py`) and the polarity latch, the rows and channels they share (`rows.py`), and the script that pictures a GDS |
| `signoff/` | the sign-off configurations (the macro in `taubuck.toml`, the drawn detector in `zcd.toml` and the drawn latch in `polarity_latch.toml`), the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review, the design failures, the crossing runs and the drawn blocks |
