Design failures
===============

Each failure met while building the circuit, with its cause and its fix.

Whole circuit
-------------

Efficiency under 60% on fast devices with VLOGIC at 1.08 V
   Into 6.5 kohm at ff and 3.3 V with VLOGIC at 1.08 V the whole circuit gave 59.57% at 0 C and
   58.66% at 70 C (row ``efficiency_low_vlogic``, run A0 of the design review). Phase A ended
   where the skewed inverter on ``x``, on VLOGIC, tripped: at 0.72 V with VLOGIC at 1.08 V and
   0.84 V with 1.32 V at ff, 70 C and 3.3 V. The coil then peaked at 1.52 to 1.53 mA, about
   13% under the 1.32 V figure, and each pulse carried a quarter less energy for nearly the same
   fixed loss. The ramp is now divided onto ``mid`` and compared with VREF by a comparator on
   VIN, whose latch turns SW1 off in the power stage directly (DR58). The first cuts of that
   circuit met these faults, each run on the ``ontime`` bench or the regulation deck:

   - The comparator took 14 to 33 ns, because its output had to fall 1.2 V from the tail. It
     now rises from ground to the threshold of the next stage, on the VREF side.
   - With SW1 off at the trip, SW2 still waited for the sequencer: 10 to 11 ns at ss_cold and
     14 to 15 pJ a pulse in its body diode. SW2 now also closes on ``trip``. Qualified by
     ``hs``, it opened again for 4 ns at ss_cold, where ``hs`` fell before the SW2 shifter was
     set; a held copy of ``hs`` then loaded ``hs`` and moved the SW2 shifter while VIN ramped,
     so that SW2 switched for 391 to 515 ns before the reset released (``por_switching`` at
     ss_cold). The qualifier is now ``sw1_held``, taken from SW1's sensed gate in the power
     stage, which falls some 20 ns or more after SW1 opens.
   - In the first cut of that gate a node of the whole circuit fell to -537.8 mV at ff_hot and
     3.3 V (``node_excursion``, limit -150 mV), between stacked devices of SW2's gate. The held
     signal's devices now sit on the rail side of their stacks, away from the swing of
     ``g2_b``, and the inner stack nodes carry small MIM capacitors.
   - Biased through all of phase A, the comparator took about 4 pJ a pulse at ff_hot and
     3.3 V from VIN. It is now biased only once X passes an NMOS threshold.
   - Timestep too small: on the ``ontime`` bench at ff_cold at the trip, with 3 V edges on
     ``c2`` and ``c3`` (MIM capacitors on both ended it), and in two whole-circuit runs at ff in
     quiet stretches, at 31.6 us with ``pb`` floating 46 mV above VIN and ``c3`` high, and at
     35.0 us with no node of the new circuit out of place. ``pb`` now carries a few nA, ``c2``
     is held high until the latch is set and ``c1`` is cleared while idle.

Timestep too small in the startup deck at the on-time comparator's trip
   In the ``.ci/run`` of 29cc90c on a clean clone, with the on-time comparator in place, the
   startup deck at reltol 5e-4 stopped with timestep too small at tt and 3.3 V (14.5 us) and at
   ff_hot and 3.3 V (23.4 us), both in calibration at the comparator's trip, where ``c2`` falls
   from VIN by 0.4 to 0.5 V in one 2 ns step while ``c1`` rises and ``trip`` is kicked 22 mV
   below ground. The regulation deck, at 1e-4, completed at every corner. At 1e-4 the startup
   deck stopped at ff_hot and 2.0 V (32.3 us); at 2e-4 it completes at all six runs with the same
   codes and calibration times as the runs that completed at 5e-4, for about a quarter more
   points. A fourfold MIM on ``c2`` completed at tt but stopped at ff_hot and 3.3 V at 31.2 us,
   so the deck now runs at 2e-4; a comparator whose second stage swings less is the mend in the
   circuit.

Efficiency under 60% at ff_hot and 3.3 V
   With the resized detector the 6.5 kohm run at ff_hot and 3.3 V gave 59.7% (run M1). SW1 had
   been sized for 10 ohm at ss_cold and 2.0 V, where its conduction loss is about 1.4 pJ a
   pulse, while charging its 1.9 pF gate to 3.3 V costs about 21 pJ of the 160 pJ that a pulse
   stores. SW1 and its last two driver stages are now half as wide (20 ohm at ss_cold and
   2.0 V). In the same runs efficiency rose to 63.1% at ff_hot and 3.3 V and to 69.7% at tt and
   3.3 V, and fell from 87.4% to 86.9% at ss_cold and 2.0 V (runs M2). The peak current of the
   ontime bench moved by under 0.1%, and the ontime run at ff_hot and 3.3 V, which had stopped
   with timestep too small on the merged netlist, completed.

Pulses fired at enable, before the bias had settled
   The first whole-circuit run fired pulses within 100 ns of EN. The comparator asserts
   ``cmp_low`` while it is unbiased (DR12), and the sequencer was released by EN, so it took
   that level as "OUT low" while the detector and its bias were still starting. Phase B then
   ended at once and LX rang undamped. The sequencer is now released by the logic's ``run``
   output, which rises once ``bias_ok`` is synchronised and four more clocks have passed.

No operating point with the supplies at their full value
   ngspice failed both gmin and source stepping on the whole circuit and fell back to a
   transient operating point, which leaves latches in arbitrary states. Both rails now ramp up
   from zero in the board deck, so the operating point is the unpowered circuit.

Time step collapse after quiet stretches
   With a 200 ns maximum step, every whole-circuit run and the on-time bench stopped with
   "timestep too small" at the first switching edge after a quiet stretch. Looser tolerances,
   trapezoidal integration, first-order Gear, more Newton iterations and ideal stand-ins for
   the on-time resistor and capacitors did not help. A 2 ns maximum step with Gear and
   reltol 1e-4 converges at most edges. The cost is about 500 time points a microsecond even
   where nothing switches. The failure is not gone: in block benches the node named is one
   driven through 1 kohm (``en``, ``run``), and in the whole circuit ngspice records no node.
   Once Newton fails at an edge, the step is cut by eight down to 1e-21 s without converging
   again. Which runs fail moves with small changes anywhere in the netlist. With the first
   cut's blocks and ``xtrtol=7`` four of six runs failed (the other two ran out of time), and
   with the redrawn sequencer and power stage the regulation runs at ff_hot still stopped at 29
   and 60 us in one CI run. The redrawn power stage keeps its nodes inside the rails, which
   did not end the failures by itself.

   The mechanism was found with a trap on invalid floating-point operations, preloaded into a
   scratch run of the ``ontime`` bench at ff_hot. The first invalid operation of the run is a
   logarithm of a negative number inside the PSP model at the failing step, so one Newton
   iterate had taken some node tens of volts outside its physical range, where the compiled
   PSP returns NaN. ngspice then retries with a smaller step but keeps the failed iterate as its starting point, so every
   retry starts from NaN and the step runs down to 1e-21 s. This is why no tolerance, step cap
   or integration method helped, and why the failures moved with any change to the netlist.
   The iterates most likely run away on small floating nodes, such as a stack node of a few
   femtofarads between two devices that are off, where a 2 ns step gives a conductance of about
   a microsiemens. MIM capacitors on every such node of the sequencer ended the stops in the
   ``ontime`` and ``pulse_rails`` benches at every corner, and the regulation runs at ff_hot
   with 6.5 kohm and the startup run at ff_hot and 3.3 V completed. The startup run at ff_hot
   and 2.0 V still stops, at 43.8 us after calibration, and there the first NaN comes from the
   detector's mirror device ``XPM``. The detector's internal nodes reach -0.5 to -0.7 V during
   a pulse, and its stack node ``n4`` rests at -0.12 V.
   A scratch copy of the model cards with the PSP bulk resistances set to zero gave exactly
   the same run, to every printed digit, on this netlist.
   With the drawn detector as Magic extracts it, 132 trim units one by one, the startup run at
   ff_hot and 2.0 V stopped again, at 44.8 us after calibration (run X2 of Design review). With
   each device's units merged into one with a multiplier, the same run completes (run X3).

Twice the time points in every pulse of the whole circuit
   A pulse of the whole circuit took about 2,300 time points where the same pulse in the
   ``ontime`` block bench took about 1,300, and ``trtol`` in ``.options`` changed nothing in
   the whole circuit. ngspice cuts ``trtol`` to 1 as soon as any XSPICE device is present
   ("Reducing trtol to 1 for xspice 'A' devices" in the log): one ``adc_bridge`` on a quiet
   node added to the block bench raised its pulse from 1,294 to 2,306 points. The whole-circuit
   decks now set ``xtrtol=7``, which restores the usual tolerance, and the block bench's pulse
   is back to 1,294 points with the peak current within 0.03%.

Input nodes with picosecond time constants
   A 1 kohm source into the gate capacitance of a logic input gives a time constant of a few
   picoseconds. The board deck now puts 0.5 pF (driver output and wire) on CLK and EN.

Steps above 2 ns, tried again
   The regulation deck into 6.5 kohm at tt and 3.0 V was run with 5 and 10 ns caps, at reltol
   1e-4 and 5e-4 (scratch copies of the deck, 16 runs). Every one stopped with timestep too
   small, between 1.9 and 33 us, and ngspice named no node. The last accepted points fall on
   the sequencer's on-time trip (``xb`` falling while ``u`` rises, SW1 turning off) or on the
   polarity latch resolving, and after the failure every device current reads NaN, so no
   smaller step recovers. A 3 fF wire load on ``xb`` made the stop come earlier, ``maxord=1``
   stopped at the first point on ``ibias_cmp``, and running without KLU stopped at 19.4 us.
   ``xtrtol=1`` reached the end of calibration with a 5 ns cap, but with 2.5 times the points
   of the deck as committed. Trapezoidal integration with a 5 ns cap completed at ss_cold and
   2.0 V only, with the detector current about 60 uA above the gear run's on every burst, and
   stopped at tt and ff_hot. The 2 ns cap with gear stays. A cheaper run needs the trip and
   latch nodes made easier for Newton in the circuit, not a looser simulator.

reltol 5e-4 on the whole-circuit decks
   Review runs had shown reltol 5e-4 completing the regulation deck at tt and at ff_hot and
   3.3 V with 26% fewer points. We ran it on every whole-circuit deck at every corner. The
   startup deck completed at all six corners and VIN ends with the calibration times and codes
   of the 1e-4 runs (35.8 to 42.8 us, codes 18, 14 and 19), and the ``en_drop`` and ``por``
   decks at all twelve of theirs with the figures of the 1e-4 runs to within 0.02 V, so those
   three decks now run at 5e-4. The regulation deck with its load steps completed at tt and at
   ss_cold with 2.0 V and ff_hot with 3.3 V, 6 to 25% below the 1e-4 points, but at ss_cold
   and 3.3 V it stopped with timestep too small at 62.4 us, before calibration had ended.
   reltol 3e-4 then completed at five of the six corners and VIN ends (104,396 points at
   ss_cold and 3.3 V against 120,038 at 1e-4) and stopped at ff_hot and 3.3 V at 62.1 us. The
   regulation deck stays at 1e-4. Where a run stops moves with the tolerance as it moves with
   the step cap, so neither setting is a mend of the collapse.

Logic
-----

X on the clock in co-simulation
   The first co-simulated run of ``cal_ctrl`` never fired a calibration pulse. The bridges
   from the analog nets into the RTL had separate low and high thresholds, so a clock edge read
   X while it crossed the band between them. The X reached the registers and held ``fire`` at
   X. The bridges now use one threshold at VLOGIC/2, and the kit cells in front of them give
   sharp edges.

SW2 on while VIN rises without VLOGIC
   The power-on bench (``por``) ramps VIN in 1 us while VLOGIC is still near zero. Every node
   starts at ground, so the SW2 shifter's cross-coupled PMOS pulled ``ls`` up with VIN, and
   SW2's gate followed VIN to 1.1 V for about 300 ns before the weak pull to off won (tt,
   3.0 V). A wider NAND in front of the SW2 driver did not help, because ``ls`` itself was
   high. A 24 fF capacitor from VIN to ``ls_b`` now lifts that node with VIN and holds ``ls``
   low. In a power-stage bench ramping VIN to 2.0 and 3.3 V with VLOGIC at zero, SW2's gate
   then peaks at 38 to 72 mV at tt, ss_cold and ff_hot, and SW1's overdrive stays under 0.19 V.

A vote dropped when ``pulse_done`` came late
   The logic bench around the model held ``pulse_done`` low for some clocks and ran pulses that
   ended on the 3 us timeout. ``fired`` lasted one clock, so a pulse whose ``pulse_done`` came
   after the next edge lost its vote, and the logic requested a new pulse every other clock
   over the unfinished one. In normal operation each calibration pulse ends within a clock, so
   no transistor run showed it. ``fired`` now holds until ``pulse_done`` is seen, and the five
   bench checks that failed (first kept as listed misses) pass.

Reset test blind to a level reset at time zero
   A reset test that started EN at 0 with no edge, and the clock stopped, left every output at
   X, because the asynchronous clear of an RTL register acts on the falling edge of EN in
   simulation. In silicon the clear holds as long as EN is low. The reset test drives EN from X
   to 0 at time zero, as a driver powering up does.

Model and flow
--------------

No regulation after calibration in the model
   The first model run calibrated and then let OUT decay to zero. The wait ramp's ``ready``
   was only armed when ``pulse_done`` rose, and ``pulse_done`` had risen during calibration,
   where the ramp is held clear. ``ready`` is now armed whenever ``pulse_done`` is high outside
   calibration, as the sequencer's ramp does.

Detector level already passed at the start of phase B
   With a detector offset that leaves every code early by 1 mA, the level lies above the peak
   current, and the model's time to reach it returned its "never" value. Every calibration
   pulse then ended on the timeout and the watchdog chose code 16. The model now trips at once
   there.

Model efficiency 2.8 to 3.6 points low
   The first agreement runs gave the model 69.9%, 83.2% and 61.3% into 6.5 kohm at tt,
   ss_cold and ff_hot against the transistors' 72.7%, 86.8% and 62.2% (run M3 of the
   datasheet). The on-time bench took phase A's charge over ``hs_on``, but SW1 conducts a
   driver delay later and the current keeps rising after ``hs_on`` falls. That tail was booked
   as overhead energy a pulse, while the model's own phase A, as long as ``hs_on``, delivered
   it again. Phase A's length and charge are now taken between the crossings of VIN/2 by SW1's
   gate, and the gaps are 0.16 to 1.04 points (run M4).

Model fault voided at one corner
   In the first CI run with the model (commit 61fb932), the planted on-time fault made the
   pulse bench fail at ff_hot and 2.0 V. The short on-time left the peak below the detector's
   level, so ``zc`` never fell in phase B and the measure of its last rise found nothing. The
   run gave no value, and sign-off does not count a fault as caught when a run errs. The pulse
   bench first took the trip at the start of phase B when ``zc`` never read low there, which
   fed the model the peak current and the blanking as a working detector's figures (DR48). It
   now counts such pulses in ``zc_missing`` (row ``detector_trips``) and prints no trip for
   them, and the model driver then runs the model with a detector that never trips, so phase B
   ends on the 3 us timeout. The fault's start-up still reads 42,000 us, the record's length,
   at tt and at ff_hot with 2.0 V.

Clock-tree dummy loads without parasitics
   The flow's first derated timing failed its own check for drivers without parasitics. The
   eight ``clkload`` cells that the clock-tree step adds drive no net, and in openroad
   ``get_nets -of_objects`` on an unconnected pin returns the string ``NULL``. The check now
   counts only drivers connected to a net.

Blocks
------

Bias current low, then overshoot at enable
   The first reference gave 33.5 nA on ``ibias_cmp`` and was shortened to ten rhigh segments
   of 50 um. The first start-up circuit then drove the core to 7 uA and settled in 7 us,
   because of large mirror gate area and a strong kick device. Smaller mirror units, a longer
   kick device and a 150 fF start-up capacitor brought settling to 3 to 4.5 us. An overshoot
   of the outputs at enable remains.

Comparator delay of 2.7 and 3.7 us
   The first stage charged a large capacitance at its high-impedance output, most of it from
   the start-up offset devices. The mirror diode was moved to the VREF side so the offset
   devices load the low-impedance node, and the second-stage input device was made smaller.

Comparator delay over budget at slow devices and 3.3 V
   At the ss_cold_3v3 crossing the fall delay was 2.57 us against 2.5 us, because the tail's
   50 nA slews the first stage too slowly once VIN is high. The tail mirror is now 2.5/2 of the
   bias unit (62 nA), which gives 2.34 us there and 1.38 to 2.11 us at the other corners.

Comparator output low for 8 us after enable at ss_cold
   The input-pair wells were tied to the tail, which took about 10 us to charge from 35 nA.
   The wells now go to VIN, and the "bias present" detector was slowed so that ``cmp_low``
   stays asserted until both stages are awake.

Detector delay of 64 ns
   The first-stage output carried wide mirror and trim drains, and both stages slewed into
   current-source loads. The trim was moved to the low-impedance side, a clamp follower holds
   the first stage within about 0.2 V of its trip point, and the second stage got a resistor
   load. The delay is now 16 to 30 ns across corners.

False detector pulse after the dead time
   The -0.5 V overload on LX collapsed the bias of the clamp, and the output overshot on
   recovery. The clamp drain was moved to VIN.

Detector offset wider than its trim span (DR25)
   With mismatch, one startup sample saturated at code 31 and another opened SW2 213 uA early
   on code 15. The block bench with 30 mismatch samples at tt put the code 16 threshold at a
   sigma of 3.5 mV, where the span allows about 2 mV. A sweep of each device by one sigma of
   the kit's Vt mismatch (7 mV um for the NMOS, 4.5 mV um for the PMOS) showed M1 and M2
   (6u/0.6u) at 2.9 mV each, P1 and P2 (L=0.6u) at 1.2 to 1.3 mV each, and the trim gain
   through NM and PD at up to 1.8 mV at code 0. The trim units (0.3u/1u, in weak inversion)
   gave the step from code 15 to 16 a sigma of 0.94 mV against its 0.44 mV nominal value, which
   fits the sample that ended far from zero on a mid code. M1 and M2 are now 10u/1u, P1, P2 and
   PD are 1 um long, and the trim units, NR and NM are 3 um long. Over 30 samples the code 16
   sigma is now 1.95 mV, and the step from code 15 to 16 has a sigma of 0.44 mV and spans -0.44
   to +1.40 mV, so a sample that calibrates at that carry can still end about 140 uA from its
   target at 10 ohm. The eight startup samples end on codes 1 to 29 with izcd between +10 and
   +98 uA. Sample 1 still ends on code 1, because its M1 is drawn 4.1 sigma low (-9.1 mV),
   which moves its threshold up by 8 mV.

Trim carries wider than two steps (DR33)
   Over 30 mismatch samples at tt the binary trim stepped from -0.44 to +1.40 mV between codes
   15 and 16, with a sigma of 0.43 mV against a nominal 0.52 mV, and the 7 to 8 carry reached
   1.05 mV. A calibration that lands in such a gap opens SW2 up to about 230 uA late, and the
   MSB-first search cannot step across it. The 15 to 16 carry switches every trim unit, so its
   spread is set by the area of the whole array. The narrow switches of the upper bits also
   made each of their carries about 0.1 mV short. The units are now 0.3u/3u at 20 nA, three to
   each old unit, weighted 3, 6, 11, 21 and 41 so that the upper carries are a third of a step
   or level and mismatch gives overlaps. Each bit switch is as wide as its current. Over the
   same 30 samples the 15 to 16 carry spans -0.72 to +0.84 mV with a sigma of 0.32 mV, and the
   widest carry is 1.24 mV, from code 1 to 2 (sample 20), where the weights are still binary.
   The code 16 sigma is 2.15 mV.

   The larger array holds nref above its final value for longer after enable, and NM passes
   the excess through PD to P1 and P2. With NR left at 250 nA the VIN current while on rose by
   1.9 uA at ff_hot. NR now runs at 500 nA and the enable switches of NR and NM are 6 um wide,
   which leaves a rise of 0.46 uA (10.48 uA at ff_hot and code 31). A late enable for NM
   through an RC removed the rise, but at ss_cold vb then reached its operating point only at
   about 142 ns, just before the end of phase A.

   Runs: ``signoff sim configs/crossings.toml zcd_carry --corner tt --samples 30`` and
   ``signoff sim configs/crossings.toml zcd --corner tt,ss_cold,ff_hot`` on e74b864. The old
   figures are from the same commands with the schematic of 35daa21.

Bias too slow after enable with long current sources
   The first resize made P1 and P2 2 um long with PD still at 250 nA. pbias then slewed for
   more than 100 ns after enable and the delay at tt rose to 85 ns at code 0. P1, P2 and PD
   are now 1 um long and PD runs at 500 nA. Trim units 6 um long were also tried. With NR
   switched by the enable, nref settled from VIN so slowly that the VIN current rose by
   4 uA. With NR always on, the sinks pulled vb down before P2 came up, and code 0 became
   2 ns slower than code 16. They stay 3 um long.

Detector delay at ss_cold set by the first inverter
   The larger pair slowed the first stage, and the detector delay at ss_cold reached 30.9 ns.
   At VLOGIC 1.08 V and 0 C the first inverter trips with both HV devices below threshold,
   and it took 14 ns of the delay there against 3 ns at ff_hot. A stronger clamp or a wider
   M5 made ff_hot faster and ss_cold slower. XP6 and XN6 are now doubled and XP7, which loads
   n2, is halved. The delay at ss_cold is 29.3 to 29.7 ns.

On-time resistor
   An rhigh resistor (+-25% sheet, -2300 ppm/K) gave 2.93 mA at ss_cold and 1.74 mA at ff_hot.
   A 2 Mohm rppd carried about 330 fF of distributed capacitance and made the ramp too slow.
   The on-time now uses 500 kohm of rppd with a 17 um MIM capacitor.

Damping switch closing inside the latch window
   The first power stage closed the damping switch 13.7 ns after SW2's gate fell at tt and
   3.3 V, inside the 20 ns in which the polarity latch compares LX with ground. Its delay was
   a slow inverter into an NMOS drain junction, which also pulled its node to -0.7 V. The
   redrawn stage charges a MIM capacitor through a long PMOS, reset by pull-downs on
   ``hs_on``, ``ls_on`` and SW2's gate, and closes the switch 36 to 100 ns after SW2 opens.

Gate sensing in the power stage
   The SW2-low and damping-off senses had one inverter too many, so SW1 never turned on. The
   extra stage was removed.

A subcircuit parameter named ``ln``
   ngspice read it as the logarithm and the deck did not run. The length parameters are now
   ``lenp`` and ``lenn``.

Sequencer nodes past their rails
   The ``pulse_rails`` bench found the strobe ramps of the sequencer at -0.23 to -0.31 V, the
   stack node ``ur`` at -0.16 to -0.21 V and the stack node ``vz`` 0.23 to 0.27 V above
   VLOGIC. The ramps were charged through long PMOS whose source was ``pulse_done``. A long
   device that turns on draws part of its channel charge from its drain, which pulled the
   ramp below ground. ``ur`` and ``vz`` float at a rail when the second device of their stack
   turns off, and half of that device's channel charge lands on about 4 fF. The ramps are now
   inverters off VLOGIC, driven by ``zcd_en``, with a short pull-up into a MIM capacitor. The
   stack nodes that can float at a rail carry MIM capacitors, and the inverter on ``zc``, whose
   edges come from the detector in well under a nanosecond, is smaller and loaded. Every node
   of the sequencer now stays within 77 mV below ground and 83 mV above its rail at all three
   corners and both ends of VIN.

   The new ramps move the strobe window. It opens 4.7 ns and closes 13.5 ns after
   ``pulse_done`` rises at tt (4.0 and 12.0 ns before), 10.4 and 32.5 ns at ss_cold (7.8 and
   22.2 ns) and 2.8 and 7.6 ns at ff_hot (2.7 and 8.3 ns). Moving ``u`` next to ``hs_on`` in its
   stack, to keep the output's fall off ``vn``, slowed the rise of ``hs_on`` and lowered the
   peak current by 0.1%, so that stack keeps its first order.

Latch sampling late, calibration landing past +150 uA (DR30)
   The strobe rose 9.3 ns after SW2's gate passed VIN/2 at tt and 19 ns at ss_cold, because
   it came through ``u``, ``zcd_en`` and a starved ramp. By then LX rings up toward 2 x OUT, so
   the latch read a positive residual current as late, and at ss_cold and 2.0 V the search
   settled where SW2 opened at +154 to +155 uA. The strobe now starts from a flag of the power
   stage, ``sample``, which follows SW2's gate by a fixed RC delay.

   We put the RC on VLOGIC first, from ``sw2_off`` through 40 kohm of rppd into 75 fF, read by
   the strobe NOR. The strobe then came 4.3 to 10.2 ns after the opening (``latch_flip`` bench,
   tt, ss_cold and ff_hot at both VIN and VLOGIC ends), and the flip point spread from -3.6 to
   +46.6 uA. Read by a NAND with its NMOS first, it came 5.0 to 15.0 ns after, and the flip
   reached +78.9 uA. At 1.08 V the thresholds of the sg13_hv devices are most of the rail, so the
   point at which a gate reads a slow RC edge moves with the rail, and at ss_cold the PMOS stack
   of the NOR barely turns on. The RC is now on VIN, from the SW2 driver's input ``g2_b``
   through 80 kohm of rppd into 32 fF, read by a VIN inverter near VIN/2 and shifted to VLOGIC
   by one inverter. The strobe comes 3.0 to 5.3 ns after the opening and the flip point lies
   between -16.8 and +16.2 uA over the same twelve cases (run N of Design review). With 96 fF at 40 kohm the 6.5 kohm
   run at ff_hot and 3.3 V lost 1.2 points of efficiency, so the capacitor was made small and
   the resistor long, and the VIN inverter minimum.

Calibration arm left floating
   ``arm`` floated low from the end of a calibration pulse until ``cal_pulse`` fell, up to half
   a clock. A weak NMOS gated by ``cal_pulse`` now holds it low. It is on only while the pass
   device is off, so the two never fight.

Layout
------

Polarity latch too slow once drawn
   The first extraction of the drawn latch decided a 0.3 V swing in 12.4 ns at ss_cold
   against 10 ns, where the schematic had given 9.0 ns. The decision itself was done within
   2 ns of the strobe. The hold stage took the rest, because its weak NMOS (XN1, XN3, w=0.5u
   l=2u) discharged ``q`` and ``qb``, which now carried 5 to 9 fF of wiring against the 1 fF
   estimated, and 2.1 fF between the two. Letting nets that do not overlap share a track cut
   the channel from ten tracks to seven and the delay to 11.0 ns. XN1 and XN3 are now l=1u,
   which gives 8.2 ns at ss_cold and at most 5.2 ns at the crossings.

Polarity latch wrong at -20 mV
   The first extraction gave the wrong polarity at -20 mV at tt and ff_hot. The ``clkb`` track
   ran beside ``dl`` only (2.5 fF, against 0.6 fF to ``dg``), so the falling clock pulled one
   side of the latch down as it started and acted as an offset of more than 20 mV. ``clkb``
   now lies between ``dl`` and ``dg``, with ``glx`` and ``gref`` outside them, and the
   polarity is right at every corner and crossing.

Detector bias slow once drawn
   The first drawing of the detector gave a VIN current of 21 uA while on at tt, against
   9.7 uA for the schematic, and a false early ``zc`` at codes 0 and 16. Every net had a trunk
   in the spine and the trim units were spread over all six rows, so ``nref`` carried 311 fF of
   wiring, ``pbias`` 147 fF and ``ibias`` 47 fF, against the 5, 5 and 3 fF estimated. At each
   enable ``nref`` comes down from VIN, and NM holds ``pbias`` low while it does, so P2 drew
   tens of uA for longer. Most of what was left on ``nref`` is the poly of 133 narrow units on
   the field (87 aF/um² and 45 aF/um in Magic's deck). NM now has a row of its own beside the
   input stage, NR sits in the middle two rows only, one narrow poly bar joins the gates of a
   row, ``out2`` and ``pbias`` rise locally, and ``lx`` no longer runs beside ``ibias``. That
   brought the current to 12.5 uA at tt and 13.4 uA at ff_hot, which cost 1.4 points of
   efficiency at ff_hot and 3.3 V (60.8%, run X1 of Design review). S2 and the trim switch now
   close some 40 ns late, so P2 has no path to ground while ``pbias`` is low, and the current is
   10.4 uA at tt and 11.8 uA at ff_hot (run U of Drawn blocks).

Phase B cut short at the end of the blanking
   In the CI run of 5bd38cf (run T) the ``ontime`` bench at ff_hot and 3.3 V gave a first
   pulse whose phase B lasted 32.9 ns, so SW2 opened near 1.7 mA and the second pulse peaked at
   2.35 mA. With the drawn detector ``zc`` takes 32 to 34 ns after SW2 closes to fall at
   ff_hot and 43 to 46 ns at tt (scratch runs of the generated ontime decks with measures
   added), and the blanking of the sequencer had shrunk to 27.5 ns at ff_hot, where the bias
   current is highest. Without the late enable ``zc`` fell 3 to 7 ns sooner, and the second
   pulse was cut instead. The blanking capacitor XCBL is now 4.7u by 4.7u, which gives
   about 75 ns at tt, 45 ns at ff_hot and 125 ns at ss_cold, and every phase B of the bench is
   213 to 394 ns at the three corners and both VIN ends. The project row ``phase_b`` now holds
   each pulse of the bench to at least 150 ns.

Buried layer slivers under the N-well taps
   The kit's deck grows a buried layer 1 um inside any wide NWell and adds the one that each
   ntap1 PCell draws. Where a tap stood near the NWell edge the two left strips under 1 um
   (NBL.a). The NWell now extends 1.3 um past every tap, which also meets the 0.62 um tie
   enclosure inside thick oxide (NW.e1).

Metal3 short of its vias
   The first Metal3 drops started at the lower edge of their Via2, not above it, and DRC
   reported the end-cap enclosure (M3.c1). Magic still joined the abutting shapes, so LVS
   passed. The drops now overlap the via by the full end cap.

Benches
-------

Bracketed parameters inside ``.control``
   The first full-length regulation run finished, but its waveform table was never written:
   ``let pout`` used ``{iload}``, which ngspice does not expand inside ``.control``, and the
   failed ``let`` took ``wrdata`` with it. The load current now reaches the control section
   through ``.csparam``, as the point budget does.

No operating point for ``pulse_rails`` at full supplies
   With the first mended sequencer the ``pulse_rails`` run at tt and 3.3 V failed gmin and
   source stepping and then the transient operating point, with NaN on every node. The bench
   now ramps both rails from zero, as the other benches do, so its operating point is that of
   the unpowered circuit.

A precharge lost to the transient operating point
   The ``ontime`` bench gave 3.26 and 3.40 mA at ss_cold where converter pulses peak near
   2.3 mA. At ss_cold its operating point failed, ngspice fell back to a transient start, and
   that start drops ``.ic``, so OUT began at 0 V and the first pulse saw the whole of VIN.
   The bench now holds OUT at 0.6 V with a source and ramps both rails from zero, and the
   whole-circuit decks ramp their supplies from zero, where the operating point is trivial.

Stops in the control section
   The decks now end once the bursts that their figures need are recorded, with ``stop when``
   and ``resume``. Three traps were met. A ``stop when`` condition is tested at every time
   point, so it fires again at once after ``resume`` unless it is deleted, and each stop is
   deleted by its number, which counts the saved vectors too. ``stop at`` did not parse in any
   form tried, so a stop at a time is written ``stop when time > T``. A point budget of a
   million or more reads as ``1e+06``, which ``stop after`` does not take.

Verilog delays in a co-simulated stimulus
   The first ``latch_flip`` bench timed ``zc`` with delays inside an Icarus module run by
   d_cosim. ngspice stopped with "time reversal in Icarus Shim VPI", because a rejected time
   step moves ngspice back in time, which Icarus cannot follow. The co-simulated logic is safe
   because it only reacts to its inputs. The bench now sets ``zc`` from the control section: it
   stops as ``ls_on`` rises, alters a pulse source to fire at the chosen time and resumes.

``resume`` after the end of a run
   A profiling copy of the startup deck stopped every 10 us and resumed. Once the run had
   reached its stop time, the next ``resume`` started the transient again from zero, and the
   first record was lost when that second run was ended. Benches resume only while the run is
   short of its stop time.

A precharge dropped at the typical corner
   At tt the operating point of the regulation deck failed (gmin and source stepping) with OUT
   precharged to 0.555 to 0.586 V and both rails at zero, where the switches' junctions conduct
   from OUT; ngspice's transient fallback then dropped ``.ic``, and the three 6.5 kohm runs and
   the 150 uA runs began at 0.43 V and passed through soft start first (CI run F). The 40 uA
   runs and every run at ss_cold and ff_hot kept their precharge. The regulation deck now
   starts with ``uic`` from the unpowered state, every node at zero as the rails are at t=0,
   with OUT and the output capacitor's own initial voltage at the precharge (the capacitor needs
   its ``ic``: with ``.ic`` on OUT alone it starts discharged and pulls OUT to zero). Runs with a
   15,000-point budget at tt held OUT at the precharge through calibration to 19 us at all seven
   conditions. The startup deck failed the same way with a 0.6 V precharge (the ``restart``
   review run began at 0.43 V) and now starts with ``uic`` too. Its run at tt and 3.3 V with
   the 0.5 V precharge then gave code 19 after 36.8 us and valleys of -3.8 mV.

A stop time rounded to six digits
   The first load-step run at ss_cold and 2.0 V ended after the bursts into 6.5 kohm and never
   stepped the load. The deck stops with ``stop when time > $&tail`` and then checks that the
   run reached ``tail``, but ``$&tail`` is written with six digits, so the stop fired up to a
   nanosecond before the unrounded ``tail`` and the check read it as the end of the run. At tt
   and 3.3 V the rounding went the other way and the run stepped. The checks in the regulation
   and startup decks now allow 10 ns of slack.
