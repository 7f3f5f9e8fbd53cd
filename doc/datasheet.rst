taubuck datasheet
=================

taubuck is a micropower step-down converter macro on IHP SG13G2 for an implantable
neural-recording SoC. It makes a 0.6 V rail for a low-noise amplifier of about 92 uA from a 2.0
to 3.3 V primary cell, with an external 100 uH inductor (4 ohm) and a 100 nF capacitor. It runs
in discontinuous conduction with pulse-frequency bursts. At enable it calibrates its
zero-crossing detector, so that SW2 opens at zero inductor current with its loop delay and
offset included: a polarity latch reads the switch node a few ns after SW2 opens, and a
successive-approximation search with a majority of five votes a bit sets a 5-bit trim.

Every figure below names the run that made it. Run E5 is the ``.ci/run`` of commit 7f0bdd5 on
a clean clone with an empty HOME. Runs named otherwise are described where they are used.

The block diagram, the phases of a pulse and the ports are in the README.

Operating conditions
--------------------

=========================  ================================================================================
Condition                  Range
=========================  ================================================================================
VIN                        2.0 to 3.3 V
VLOGIC                     1.08 to 1.32 V
Temperature                0 to 70 C
Load                       40 to 150 uA (92 uA nominal, 6.5 kohm)
Inductor                   100 uH, 4 ohm series resistance
Output capacitor           100 nF
CLK                        1 MHz during calibration; it may stop once ``cal_done`` is high
EN                         held low until VLOGIC is up, or tied to VLOGIC with VLOGIC rising within 20 us
=========================  ================================================================================

The corners of every row are tt (3.0 V, 1.2 V, 27 C), ss_cold (ss, 2.0 V, 1.08 V, 0 C, worst
case resistors, capacitors and HBTs) and ff_hot (ff, 3.3 V, 1.32 V, 70 C, best case). Rows that
name a VIN range run at 2.0 and 3.3 V at each corner.

Electrical characteristics
--------------------------

The table holds every row of the specification and the project's own rows, with the range of
the row's figures at each corner in run E5. "transistors, core extracted" means the whole
circuit or a block bench with the detector and the polarity latch as their extracted layouts
(capacitance only) and every other block as its schematic with estimated wire loads. "model"
is the real-number model below, with its parameters from block benches at the same corner and
VIN. The mismatch rows (``valley_mismatch``, ``zcd_current_mismatch``) cover eight fixed-seed
samples of the regulation bench at tt and 150 uA. The ``valley`` row takes the worst valley over
the bursts after a step to a total load of 150 uA and after a further step to 40 uA, two or more
bursts at each level, in the same run that gives the 6.5 kohm rows. In run E5 those valleys are
-4.5 to -2.1 mV at 150 uA and -1.8 to -0.7 mV at 40 uA.

.. include:: datasheet_rows.rst

Rows that are not met
---------------------

Every row of the specification and every project row is met at each sign-off corner and VIN
end in run E5. The items of the pending list (``signoff/pending``) are checks the project added
and has not built, misses at the corner crossings, or figures of its own reviews, listed there
with their reasons. Among them, the on-time peak reaches 2.460 mA at ss_hot and 2.429 mA at
ff_passives_wcs, two crossings outside the sign-off corners (``crossing_ontime``), the
detector draws 19.9 uA from VIN while on at ff_hot, with the bias block's own current, against
a 10 uA budget (``zcd_supply``), the trim's widest step can leave SW2 opening near +214 uA on
an unlucky die (``zcd_step_gap``, DR34), and CI takes more than its 200 CPU minutes
(``ci_cost``).

Main curves
-----------

The curves come from the model with the parameters of the model bench at tt (``make plots``,
run P2: ``signoff sim signoff/taubuck.toml model --corner tt`` and ``python3 -m taubuck.plots``
on the circuit of commit 7f0bdd5).

.. figure:: efficiency.png

   Efficiency against load at VIN 2.0 and 3.3 V, counting VIN and VLOGIC power. The squares
   are the whole circuit on transistors into 6.5 kohm at tt (run E5), where the model gives
   the agreement row's gap (table above).

.. figure:: startup.png

   Start-up from 0 V at 92 uA. The bias settles, soft start runs comparator-led pulses with
   the start-up offset (VREF - 100 mV), calibration forces one pulse a clock, and regulation
   follows. The dotted lines mark ``cal_done``.

.. figure:: calibration.png

   The calibration sequence at tt and 3.3 V: the code of each calibration pulse, the latch's
   reading (late or early) and the inductor current at SW2 turn-off. Each bit ends once three
   votes agree, MSB first from code 16. The search ends on the last code read early (18 here).

.. figure:: spectrum.png

   Output spectrum over 40 ms at 40 and 150 uA, tt and 3.3 V, after 2 ms of settling. The grey
   band is 200 Hz to 5 kHz. The model is noiseless, so this is the content of the burst
   pattern alone.

.. figure:: zcd.png

   The drawn detector with its trim array (117 by 95 um). The polarity latch is in
   ``polarity_latch.png``, and both are described in the notes on the drawn blocks.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient, so the
converter's own noise is an estimate. In regulation the valley follows the comparator's trip
point, so the comparator's input-referred noise appears at OUT in the band. ``.noise`` of the
comparator with its bias block, held at its trip point by a DC sweep, gives 28.3, 30.9 and
27.3 uV rms from 200 Hz to 5 kHz at tt, ss_cold and ff_hot (-91.0, -90.2 and -91.3 dBV), with
VREF through 10 kohm and OUT through 1 kohm (run N: ``make noise`` on commit 95fbb6b). Up to 1 MHz the input-referred figure grows to 0.21 to 1.46 mV, but the
comparator's gain falls by then (from about 100 dB to 90 dB at 10 kHz at tt), so noise above
its bandwidth does not move its decisions. The estimate of the in-band output noise is
therefore about -90 dBV, added to the model's deterministic content and to the noise of VREF,
which comes from the SoC and is not included.

Model
-----

``model/taubuck_model.sv`` steps from event to event. Phase A lasts the on-time of the block
bench, with the current rising toward (VIN - OUT) / (R_SW1 + DCR). Phase B ends a loop delay
after the current falls to the detector's trip level for the code, or on the 3 us timeout. A
residual current then decays through a body diode. The comparator has the offset, start-up
offset and delays of its block bench, and the logic is the RTL of ``cal_ctrl``. Each pulse
adds the VIN and VLOGIC energy that the on-time bench measures beyond the inductor's charge,
and the bias and comparator benches give the quiescent currents. The latch is taken to flip at
zero current, because the ``latch_flip`` rows hold its flip point to +-20 uA and the bench that
measures it takes about 22,000 time points a run.

The model bench (``python3 -m taubuck.model``) runs the on-time, detector, comparator and bias
benches at the corner and VIN of the run, then the model from 0 V for 42 ms, and prints the
start-up time, the 200 Hz to 5 kHz content of the last 40 ms, the code, and the current at SW2
turn-off after calibration. The agreement bench adds the regulation deck on transistors into
6.5 kohm at the same corner and compares the two efficiencies. That transistor run is the
regulation deck without its load steps (about 67,000 time points), which ends once three
bursts after calibration are recorded, because the efficiency is taken over whole burst cycles
after the first.

Run M3 is ``signoff sim signoff/taubuck.toml model agreement -j 7`` on commit 24b658b, and run
M4 the same on the tree of commit 61fb932, which took phase A from SW1's gate (design failures,
Model and flow).
In M3 the model read 2.8 to 3.6 points below the transistors, and in M4 0.16 to 1.04 points.

Calibration logic
-----------------

``cal_ctrl`` is synthesisable SystemVerilog on sg13g2_stdcell. The stock OpenROAD flow
(``flow/run.py``) places and routes it, and it is then timed with one corner at a time (slow
1.08 V 125 C and fast 1.32 V -40 C Liberty) with a 5% derate. In run E5 it has 321 cells
besides fillers on a core of 9,859 um2. The worst setup slack (199.6 ns) is that of the 200 ns
bound on the asynchronous EN, and the worst hold slack is 0.179 ns at the fast corner. The
flow's parasitics are one nominal extraction, used at both corners. Its bench around the model
(``benches/logic/cal_ctrl_model_tb.sv``) runs codes across the trim range and beyond both
ends, split votes, a missing ``pulse_done``, a stopped clock, EN dropped with the clock running
and stopped, an EN pulse shorter than the bias restart and timeout pulses. The reset test
(``benches/logic/cal_ctrl_reset_tb.sv``) checks every output for X or Z after reset in fifteen
power-up and mid-calibration cases.
