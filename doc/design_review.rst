Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. They worked concrete cases through it and reported the faults
they could show. The plan was revised for each one, and no limit of the specification was
changed. The tables below give each finding with its failing case, its severity, the fix and
the test or run that covers it. "Exists" means the bench or row is in ``signoff/taubuck.toml``
and runs in CI now; "later" means it is not built yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A fixed 100 ns on-time, 30% long at ss_cold and 3.3 V, steps OUT by 12.5 mV a pulse, and
       four to five pulses fit in a 3 us comparator delay: 50 to 62 mV of ripple against 45 mV.
     - The on-time follows 1/(VIN - OUT), so the peak current stays at 2 mA +-20% and a step
       stays under 7 mV. The comparator delay is under 2.5 us.
     - Row ``ontime_peak`` on the block bench ``ontime`` (exists). Row ``ripple`` at every
       corner and both VIN ends (exists).
   * - DR2
     - high
     - The trim spanned -6 to +9 mV at LX while the threshold must sit near -1.8 mV (-4 mV at
       ss_cold and 2.0 V). A +6 mV detector offset saturates the search at code 0 and SW2
       opens at -180 uA.
     - The trim spans -11 to +4.5 mV in 0.5 mV steps. A final code of 0 or 31 fails.
     - Row ``trim_code`` on the startup bench (exists). Rows ``zcd_current`` and
       ``zcd_current_mismatch`` (exist).
   * - DR3
     - high
     - LX rings at 13 MHz with a Q near 2000 after SW2 opens, for longer than the time
       between bursts. Time steps stay at ns for the whole run, and SW1's turn-on loss
       depends on the phase of the ring.
     - A damping switch ties LX to OUT in phase C, closed after the latch strobe and opened
       before phase A.
     - The time points of the regulation bench, printed by the cost report at the end of CI (exists).
   * - DR4
     - high
     - A calibration pulse at 3.3 V with a long on-time and the 325 ns wait ends 1.2 to
       1.4 us after its clock edge, so only one pulse fits in two clocks and enable to done
       takes 62 us against 50 us.
     - Calibration pulses skip the wait and end within 900 ns of their edge. The latch output
       is read at the next edge. A pulse that ends on the 3 us timeout casts no vote. A bit
       ends once three votes agree. A 64-clock watchdog ends the search on the mid code.
     - Row ``calibration_time`` at every corner (exists). Cases of the logic bench for a
       missing ``pulse_done``, a timeout pulse and a stopped clock (exists, row ``logic_bench``).
   * - DR5
     - high
     - Forced pulses of 7.4 to 12.5 mV from the 0.5 V precharge end at 0.68 to 0.78 V, so at
       40 uA regulation resumes hundreds of microseconds later and the idle bench never
       returns to VREF.
     - With 2 mA peaks, 25 pulses add about 110 mV and the search ends near VREF. The idle
       bench keeps 150 uA until the first comparator-led pulse after calibration.
     - Row ``idle_current`` (exists). Run lengths in CI's cost report (exists).
   * - DR6
     - high
     - From a discharged output at 2.0 V the last bits are decided at 0.25 to 0.3 V, where
       phase B falls at 2.7 uA/ns instead of 6, and SW2 then opens about 100 uA late.
     - A switched offset of about -100 mV in the comparator holds the search off until OUT
       nears VREF. Below it the converter runs on the mid code.
     - Row ``low_precharge_izcd`` in ``make reviews``, a start from a 0.3 V precharge at
       150 uA and 2.0 V. At tt calibration ends at 68.8 us on code 21 and izcd is +15 to
       +30 uA (run R1). The model's start from 0 V with izcd after calibration (later).
   * - DR7
     - high
     - EN falling in phase A leaves SW1 on: the starved delays lose their bias and OUT rings
       toward 4.6 V.
     - EN low resets the sequencer at once and forces both gates off. The level shifters hold
       the switches off while VLOGIC is absent.
     - Bench ``en_drop`` with rows ``en_drop_off`` (both switches off within 20 ns of EN
       falling) and ``en_drop_out`` (OUT below 0.65 V) in phase A, phase B and 5.5 us into
       calibration, at every corner (exists).
   * - DR8
     - medium
     - At ss_cold the reference is about 30% low and 50 nA into about 1 pF of mirror gates
       settles in 19 us against a 10 us budget.
     - The detector has its own switched branch and the bias block gives ``bias_ok``, which
       the logic waits for. The budget is 15 us.
     - Rows ``bias_startup`` and ``calibration_time`` at ss_cold (exist).
   * - DR9
     - high
     - 37 whole-circuit runs with 9 ms of simulated time took 280 to 420 CPU minutes with the
       ringing, against a 30-minute aim on 8 cores.
     - The damping switch, mismatch moved to the short startup bench, bounded run lengths,
       and the run list sized from measured CPU figures.
     - Time points per run and CI's CPU total, printed at the end of CI (exists).

Second review
-------------

A second reading of the plan gave four more cases. They were worked without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR10
     - high
     - The trim is frozen after start-up. Calibrated on a fresh 3.3 V cell where SW2 is
       about 8 ohm, the threshold sits near -2.2 mV. At 2.0 V, with SW2 near 15 ohm and a
       45 ns loop, SW2 then opens at about -125 uA against -90 uA. Every bench calibrates at
       the VIN where it measures, so no row shows it.
     - Calibrate again during regulation, voting on comparator-led pulses, so that the trim
       follows VIN and temperature. This changes the architecture and needs its own review.
     - Still open. A row that calibrates at 3.3 V and measures izcd at 2.0 V without a new
       enable is on the pending list.
   * - DR11
     - high
     - Re-enabling with OUT already at 0.6 V: calibration forces up to 25 pulses of 4.8 mV
       whatever OUT is, so OUT climbs to about 0.70 V, and each further EN cycle adds more.
     - During calibration a forced pulse is skipped while the comparator reads OUT above
       VREF, and skipped clocks do not count toward the watchdog.
     - Fixed in ``cal_ctrl``. Row ``restart_out_peak`` in ``make reviews`` enables again
       with OUT at 0.6 V, 40 uA and 3.3 V. At tt OUT peaks at 0.616 V during calibration,
       which takes 114.8 us because most forced pulses wait for OUT to droop (run R2).
   * - DR12
     - high
     - With OUT at 0 V, a comparator that parks its output at "no pulse wanted" while
       unbiased, or wakes after ``bias_ok``, makes the logic skip soft start and calibrate from
       0 V.
     - The comparator asserts ``cmp_low`` while disabled or unbiased, and the logic waits four
       clocks after ``bias_ok`` before it reads ``cmp_low``.
     - Fixed in ``comparator`` and ``cal_ctrl``. A transistor run from 0 V to the end of
       calibration is on the pending list.
   * - DR13
     - high
     - With EN tied to VLOGIC, EN is never low while the logic has power. No block holds a
       VLOGIC power-on reset, so ``cal_ctrl`` can wake in its done state with a random trim.
     - A power-on reset on VLOGIC in a named block, combined with EN, resetting both the
       sequencer and ``cal_ctrl``.
     - Built as block ``por``, ANDed with EN into ``en_i``. Bench ``por`` ramps VLOGIC over
       20 us with EN tied to it, with rows ``por_release`` (0.55 to 1.05 V), ``por_switching``
       and ``por_reset``, in CI at every corner. The first run of that bench found SW2 on for
       312 ns while VIN rose without VLOGIC, now mended in the power stage.

Review of the changed plan
--------------------------

Building the first cut changed the plan in six places: the sequencer is held in reset by a new
logic output ``run`` until the bias and the comparator have settled, forced calibration pulses
are skipped while OUT is above VREF (DR11), the comparator asserts ``cmp_low`` while unbiased
(DR12), the SoC may stop CLK after ``cal_done``, ``cal_pulse`` has a defined shape, and the
on-time generator is an rppd resistor from LX onto a MIM capacitor. A reader who had only the
specification and the changed plan worked cases through these changes without simulation and found the
faults below. The EN path to both switches, the ``cal_pulse`` timing against the sampling of
``late``, and the cost of the 1.2 uA draw of the on-time resistor were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR14
     - high
     - Skipping forced pulses above VREF stalls the search at light loads. At 92 uA, 2.0 V and
       a 20% high peak, OUT passes VREF after 17 pulses and the last pulses wait for OUT to
       droop, so calibration ends near 85 us (130 us at 40 uA, no bound with no load). The
       startup bench runs at 150 uA, where the stall is smallest.
     - Lower the peak current of calibration pulses to about 1.4 mA, so that 25 pulses from
       the start-up threshold stay below VREF, and let the first three clocks fire without the
       VREF gate.
     - Row ``light_load_calibration_time`` in ``make reviews``. At tt and 2.0 V calibration
       ends at 32.8 us (40 uA) and 34.8 us (92 uA) on code 21 (run R1), so the stall was not
       seen there. The slow and fast corners have not been run.
   * - DR15
     - medium
     - A pulse whose detector never trips keeps SW2 on for the whole 3 us timeout. The current
       reverses and reaches about -13 mA, and OUT drops by about 0.2 V.
     - Keep the 3 us timeout only while ``startup`` is high and use about 0.75 us otherwise.
       Votes are already taken only on an edge that sees ``pulse_done`` high and ``timeout``
       low, and the watchdog counts clocks, not pulses.
     - Still open for the timeout length. Row ``detector_stuck_out_drop`` in ``make reviews``
       holds the detector low from the first pulse after calibration. At tt and 3.3 V SW2
       stays on for 3.13 us, the current reaches -12.3 mA and OUT drops by 225 mV (run R1),
       as the review predicted.
   * - DR16
     - medium
     - The on-time follows RC ln(VIN/(VIN - Vt)) with Vt near VLOGIC/2, so the peak current
       moves +-15% with VIN and VLOGIC before RC tolerance and delay are counted.
     - Hold the capacitor at OUT outside phase A and trip a comparator at OUT + 0.3 V.
     - Not built. The block bench ``ontime`` measured 1.75 to 2.23 mA over VIN and corners;
       row ``ontime_peak`` holds it to 2 mA +-20%.
   * - DR17
     - medium
     - With no load the 1.2 uA draw needs one pulse every 350 us, while the idle bench averages
       over 50 us after the load comes off. The window holds no pulse and reads about 0.5 uA
       where the true figure is about 0.8 uA.
     - Average from the first idle pulse over four pulse periods, about 4 ms of simulation.
     - Still open. The idle figure is a lower bound until then, and the item is on the
       pending list.
   * - DR18
     - medium
     - The SoC stops CLK after ``cal_done`` and then pulses EN low. The reset synchroniser gets
       no clock edge, so ``run`` never rises again and OUT decays to 0 V.
     - CLK must run from before EN rises until ``cal_done`` is high. The README states this at
       the ``clk`` port.
     - Stated. A case of the logic bench drops EN with CLK stopped (exists, row ``logic_bench``).
   * - DR19
     - low
     - If ``bias_ok`` did not fall with EN, a short EN pulse would let ``run`` rise while the
       bias restarts, and the unbiased comparator would make the sequencer pulse flat out.
     - The bias block clears ``bias_ok`` while EN is low (device XMK5).
     - Already handled in the circuit. A case of the logic bench pulses EN low for less than the
       bias restart (exists, row ``logic_bench``).

Review of the first cut
-----------------------

Full-length review runs of the first cut's netlists gave the cases below. They were worked on
the circuit and its benches, and each has the cover named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR20
     - high
     - A full regulation record of 110 us takes about 209,000 time points and 24 to 76 CPU
       minutes, so every whole-circuit run in CI was cut at its budget before calibration
       started. The points sit at the switching edges of each pulse (about 2,300 a pulse) and
       under the 2 ns step cap (about 600 a quiet microsecond). Caps above 2 ns, reltol above
       1e-4 and trapezoidal integration end in "timestep too small" at a pulse edge.
     - Records no longer than their figures need: each deck stops once its bursts are
       recorded, EN follows the supplies by 0.5 us, the SoC stops CLK after ``cal_done``, and
       the regulation bench starts OUT where calibration ends near VREF. The decks restore
       ngspice's usual ``trtol`` with ``xtrtol=7``, since ngspice cuts it to 1 once an XSPICE
       device is present, which nearly halves the points of a pulse. The sequencer (193 to 91
       devices) and the power stage (86 to 55) were redrawn with fewer stages on each path.
       The 2 ns cap stays, because larger caps still collapse at some pulse edge.
     - CI's cost report, and every whole-circuit run of CI at the
       three corners. The full regulation record at tt went from 209,257 points and 76 CPU
       minutes to 82,290 points and 17 CPU minutes on a shared machine, still above the
       10-minute target. In CI every tt and ss_cold run completes, and every ff_hot
       whole-circuit run except ``en_drop`` still stops with "timestep too small". The stops
       come from a NaN in the PSP model on a runaway Newton iterate, which ngspice keeps as the
       start of every retry (design failures). With MIM capacitors on the sequencer's floating
       stack nodes, development runs of 2f4b8b8 completed the 6.5 kohm regulation at ff_hot at
       both VIN ends (66,626 and 67,722 points), and the tt run at 3.0 V took 67,641 points and
       5.1 CPU minutes. The item stays open until CI runs the startup benches at ff_hot.
   * - DR21
     - high
     - The ``ontime`` bench gives 3.26 and 3.40 mA at ss_cold and 2.64 mA at ff_hot, 3.3 V,
       while converter pulses peak at 2.21 to 2.44 mA and 1.83 to 2.12 mA there.
     - The block bench did not represent the converter. At ss_cold its operating point fell
       back to a transient start, which drops ``.ic``, so OUT began at 0 V and the first pulse
       saw the whole of VIN, 1.43 times the converter's slope at 2.0 V. At ff_hot the 15 ns
       blanking let the detector's leftover ``zc`` end phase B at once. The bench now holds OUT
       at 0.6 V with a source, ramps the rails from zero and judges each pulse of a three-pulse
       burst, and the new sequencer blanks for 25 ns at ff_hot.
     - Row ``ontime_peak`` at every corner. The rewritten sequencer gives 1.57 to 2.42 mA, so
       ss_cold at 3.3 V and ff_hot at 2.0 V stay pending. The rppd and MIM corners move RC by
       +21% and -19%, which leaves no room for the VIN term, and the OUT-referenced trip of
       DR16 is the mend.
   * - DR22
     - medium
     - The damping delay loads ``dl_b`` with an NMOS drain junction, which the input edge
       pulls to -0.7 V every pulse, and power-stage stack nodes reach -0.4 V. Each
       forward-biased junction sits behind the PSP bulk resistances.
     - The power stage was redrawn with 55 devices instead of 86. The damping delay is a long
       PMOS charging a MIM capacitor, reset by pull-downs, and the level shifters are set by
       ``hs_on`` and ``ls_on`` directly with EN in their stacks. No node of the stage leaves its
       rails by more than 110 mV at any corner or VIN end (block bench ``pulse_rails``).
     - Rows ``node_excursion`` and ``node_excursion_high`` on ``pulse_rails``, which read
       every internal node of the power stage and the sequencer against its own rails. With
       the strobe ramps driven by inverters off VLOGIC and MIM capacitors on the sequencer's
       floating stack nodes, every node stays between -105 and +83 mV of its rails at every
       corner and VIN end (commit 2f4b8b8), and both rows are met.
   * - DR23
     - medium
     - ``bias_ok`` rises 0.1 to 0.4 us after EN, when the start-up kick ends, not when the
       reference has settled.
     - No change. The first calibration pulse cannot fire before the logic has seen
       ``bias_ok`` through its synchroniser and waited four more clocks, at least 8 us after
       EN. The ``bias`` block bench at ss_cold gives the comparator's reference within 10% of
       its final value 4.5 us after EN at 2.0 and 3.3 V, and within 2% 6.9 us after EN at
       3.3 V.
     - The calibrated code and ``zcd_current`` at ss_cold in the whole-circuit runs.
   * - DR24
     - high
     - The startup bench took the lowest OUT after the first SW2 turn-off after ``cal_done``,
       while OUT was still rising from calibration: -31.8 mV at tt, 3.3 V, where the
       comparator-led bursts that follow sit at -4.1 mV.
     - The valleys are those of the comparator-led bursts once OUT has first reached VREF
       after calibration, and no valley window opens before that moment. The bench runs
       until two such bursts are recorded.
     - Row ``valley_mismatch``, and the measurement test with a rising output after
       calibration (``test_startup_valley_waits_for_vref``).
   * - DR25
     - high
     - Found in the first CI run with mismatch (8 samples of the startup bench at tt). Two
       samples end outside -90 to +150 uA: sample 6 saturates at code 31 and opens SW2 at
       +704 to +720 uA, and sample 5 gives +213 to +225 uA on code 15. Samples 1 and 8 end on
       codes 1 and 0. The detector's offset spread with mismatch is wider than the -11 to
       +4.5 mV trim span, and row ``trim_code`` runs only at the corners without mismatch.
     - The input pair is now 10u/1u, P1, P2 and PD are 1 um long, and the trim units 3 um
       long, which takes the offset sigma at code 16 from 3.5 to 1.95 mV (block bench, 30
       samples at tt). The eight startup samples end on codes 1 to 29 with izcd +10 to
       +98 uA. Sample 1 draws M1 4.1 sigma low and still ends on code 1. The search does not
       yet report a saturated code.
     - Row ``zcd_current_mismatch``, met on the schematic.

Review of the SW1 change
------------------------

SW1 and its last two driver stages were halved (20 ohm at ss_cold and 2.0 V, 0.95 pF of gate),
because at ff_hot and 3.3 V the 6.5 kohm run gave 59.7% efficiency against 60%. This changes
the power stage's budget (about 10 ohm and 1.5 pF). A reader who had only the
specification and the plan with this change worked cases through it without simulation and found the
faults below. Headroom at ss_cold and 2.0 V (58 mV of drop at a 2.4 mA peak), the peak current
(under 1% shift whether or not the on-time generator sees the drop), start-up, the calibration
pulse length (about 700 ns against the 900 ns limit), break-before-make, damping and the
detector window were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR26
     - high
     - At ff_hot and 3.3 V the loss is about 166 pJ a pulse against a budget of 62 pJ, so about
       100 pJ is not in the budget. The reader estimated 61.5% after the change. The run gave
       63.1% (runs M2), 3.1 points of margin before the core is extracted.
     - Measure the energy a pulse on each branch (SW1 and SW2 drivers, shifters, detector,
       sequencer, bias, VLOGIC) and replace the loss table with it. Candidates are body-diode
       conduction in the dead times and the detector's 10 uA from phase A on.
     - Not built. Row ``efficiency`` at ff_hot covers the figure. A power-stage bench printing
       energy a pulse is on the pending list (``loss_breakdown``).
   * - DR27
     - medium
     - A 2 mV difference between the first and last valley of the window is 3% of the output
       energy of a 65 us record, larger than the gain being judged.
     - Take efficiency over whole burst cycles and count the output capacitor's energy change.
     - Already so: the post takes whole cycles and adds the capacitor's energy with its sign,
       tested by ``test_efficiency_counts_the_capacitor_energy_with_its_sign``.
   * - DR28
     - medium
     - If the missing 100 pJ is an interaction loss (dead-time diode, crossover, ringing), no
       block bench feeds it to the model, which would then read about 80% against 63%.
     - Give each loss found under DR26 a bench or an explicit term in the model.
     - Open with the model (``model_agreement`` on the pending list), to be judged at ff_hot
       as well as tt.
   * - DR29
     - low
     - The power-stage budget still reads about 10 ohm and 1.5 pF for SW1.
     - The budget is now 20 ohm at ss_cold and 2.0 V and about 1 pF of gate. The loss table
       splits conduction by switch.
     - Recorded here. The loss table is replaced by DR26's measured one.

Review of the corners work
--------------------------

The corners work was run as it landed, in one clean-clone CI run, in review runs of the
regulation deck with LX, the strobe and the latch saved, and in ``make idle``. Its findings are
below. Run N is ``signoff sim signoff/taubuck.toml latch_flip --corner tt,ss_cold,ff_hot`` and
run P is ``signoff run signoff/taubuck.toml -j 7``, both on commit 6c03695. Run Z is
``signoff sim configs/crossings.toml zcd_carry --corner tt --samples 30`` on e74b864.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR30
     - high
     - ``zcd_current`` was +153.6 to +155.3 uA at ss_cold and 2.0 V. The latch sampled 9.3 ns
       (tt) and 19 ns (ss_cold) after SW2's gate passed VIN/2, through ``u``, ``zcd_en`` and a
       starved ramp, while LX rang up toward twice OUT, so the search read +88 uA as late and
       kept +150 to +155 uA. It also rounds down by up to one step.
     - The strobe starts from the power stage's ``sample`` flag, which follows the SW2
       driver's input through 80 kohm of rppd into 32 fF on VIN, read near VIN/2 and shifted to
       VLOGIC. The sequencer gates it with ``vn`` until phase B has ended. Rounding down is
       kept. Two first cuts with the RC on VLOGIC missed (design failures).
     - Row ``latch_flip`` on the new block bench, met at -16.8 to +16.2 uA over the three
       corners, both VIN ends and both VLOGIC ends, with the strobe 3.0 to 5.3 ns after the
       opening (run N), and at -17.1 to +16.5 uA in the CI run of commit b1a4a8b, whose post
       also reads the last pulse of the bisection. Row ``zcd_current`` met at +12.7 to +57.2 uA (run P), and
       ``zcd_current_mismatch`` and ``trim_code`` (run P).
   * - DR31
     - high
     - Every regulation run with a current load stopped at 3,000 points, so the valley row had
       no figure in CI, and ``make`` on a clean clone ended with an error.
     - The bound is lifted. The deck's point budget of 150,000 only stops a runaway run.
     - Row ``valley`` met at -0.65 to -4.26 mV at every corner, VIN end and load (run P). The
       light-load runs take 76,424 to 109,705 points and 8.0 to 10.7 CPU minutes on a machine
       with nine runs on eight cores.
   * - DR32
     - high
     - The idle run stopped at 30.3 us in CI, and ``make idle`` stopped at the bench's 30-minute
       time-out. Run to its end, the record was 1.67 ms long, because the load came off
       mid-burst and OUT had to drain 15.9 mV before the first no-load burst.
     - The load stays on until OUT falls back through VREF + 1 mV after the first
       comparator-led burst, so the whole no-load period follows about 0.1 ms later. The deck
       starts from the unpowered state (``uic``). ``make idle`` runs the full-length record with
       every time-out tripled. A charge balance over one no-load burst is printed beside the
       average.
     - Row ``idle_current`` met at 0.615 uA in a 465 us record of 291,584 points and 20.0 CPU
       minutes (run P). On commit 22f1807 the same bench gave 0.610 uA, and 0.610 uA by charge
       balance, and the full-length ``make idle`` gave 0.609 uA over 1.47 ms and 783,861
       points.
   * - DR33
     - medium
     - Over 30 mismatch samples of the detector bench the 15-to-16 carry spanned -0.44 to
       +1.40 mV against a 0.5 mV step, about 240 uA at tt.
     - The trim units are three times as many at 20 nA, weighted 3, 6, 11, 21 and 41, so that
       the upper carries are level or a third of a step and mismatch makes overlaps. NR and NM
       are 25 units at 500 nA.
     - The 15-to-16 carry now spans -0.72 to +0.84 mV, and the widest carry of the 30 samples
       is 1.24 mV at code 1 to 2, under two nominal steps of 0.64 to 0.73 mV (run Z). See DR34.

Review of the sampling and trim change
--------------------------------------

The new sample flag and the sub-binary trim change the plan. A reader who had only the
specification and the changed plan worked cases through it without simulation and
reported the faults below. The strobe's order at the phases, a timeout pulse, back-to-back
calibration pulses, EN dropped, regulation with ``cal_mode`` low, the damping switch, the
energy of the new devices (about 1 pJ a pulse), the headroom, the search with the new weights
and the span with a 3 sigma offset were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR34
     - high
     - The step is now 0.64 to 0.73 mV, 102 to 117 uA at tt, and every carry that switches the
       two lowest bits has the same spread as code 1 to 2. A die with a 1.24 mV step (run Z)
       that calibrates there opens SW2 up to about +16 + 198 = +214 uA.
     - A sixth bit would halve the step, but the specification fixes a 5-bit trim. The
       remaining mend is a smaller detector offset, so that a finer step still covers the
       span. Not done in this change.
     - Open, on the pending list (``zcd_step_gap``). Row ``zcd_current_mismatch`` covers the
       eight startup samples.
   * - DR35
     - medium
     - The strobe now ends on the old ramp, so its width is the old start-to-end time less the
       new start. If it were shorter than the latch's decision, a pulse would vote with the
       previous reading.
     - None needed. The ``latch_flip`` post now fails on any opening that is not followed by
       exactly one strobe, and prints the narrowest strobe.
     - The strobe is 7.9 ns wide at ff_hot and VLOGIC 1.32 V and up to 36.4 ns at ss_cold and
       1.08 V, one strobe an opening in every case (run N, read again by the current post),
       against 3.3 to 3.6 ns for the latch to decide at ff_hot.
   * - DR36
     - low
     - The flip point was measured with the passives at each corner's own extreme. With the
       rppd and MIM at the other extreme the RC moves by about +-0.35 ns, about 4 uA at
       -16.8 uA.
     - Run the bench at the crossings. The sign-off corners already pair the fast devices with
       the fast passives and the slow ones with the slow, so a reversed pair moves the flip
       toward the middle.
     - ``latch_flip`` at the nine corners of ``configs/crossings.toml``, one run each at the
       corner's VIN and VLOGIC (run C2 of Block benches at the corner crossings): -14.8 uA
       at ff_hot to +17.6 uA at ss_cold, and -7.1 to +5.8 uA at the six crossings.
   * - DR37
     - low
     - At the start of a pulse, could ``se`` fall before ``sdb`` rises and glitch the strobe?
     - No change. ``zcd_en`` is made from ``vn``, so the reset of ``se`` always follows ``vn``
       by three stages, while ``sdb`` follows it by one.
     - The one-strobe check of DR35.
   * - DR38
     - low
     - The detector draws 10.48 uA while on at ff_hot and code 31, against its 10 uA figure
       (+0.7 pJ a pulse at 3.3 V).
     - Restate the figure, or lower the NR and NM bias.
     - On the pending list (``zcd_supply``). Row ``efficiency`` at ff_hot covers the figure.

The reader also estimated the CPU cost of 132 trim-array devices. Each weight is one device
with its fingers (``ng``), not separate instances, so that finding was dropped.

Review of the drawn core
------------------------

Drawing the detector put 676 fF of wiring on its nets, and S2 and the trim switch now close
late (Drawn blocks, Zero-crossing detector). A reader who had only the specification, the plan
and a note of these changes with their block figures worked cases through them without simulation and
reported the faults below. EN dropped in either phase, a timeout pulse, back-to-back pulses
(the delayed enable falls in two inverter delays and every pulse starts it from ground), the longest
calibration pulse (about 13 ns longer), the trim span at both ends of the loop delay and the
cost of the late stage (0.07 pJ a pulse, no new stiff node) were found sound. Run U is
``signoff run signoff/zcd.toml`` and runs X1 and X2 are ``signoff sim signoff/taubuck.toml
regulation --at rload=6.5k --at iload=0`` and ``startup --samples 0`` at tt, ss_cold and ff_hot
and both VIN ends (tt also at 3.0 V), X1 on the drawn core before the late enable and X2 on
commit 660a4b7. Run X3 is the startup run at ff_hot on commit 00c5f9d, whose detector netlist
has its trim units merged.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR39
     - medium
     - At ss_cold the delayed enable reaches VLOGIC/2 71 ns after ``zcd_en`` and ``vb`` is still at
       1.16 V at 90 ns, so with VIN at 3.3 V (phase A about 91 ns) S2 and the trim switch close
       after SW2. LX is then only -15 to -25 mV (iL times Ron), and the jump of ``s2`` and
       ``tcom`` as the switches close could give a false ``zc`` at the end of the blanking,
       which would open SW2 near 2 mA.
     - None in this change. While ``vb`` is high M1 conducts more than M2, so the detector
       reads "current positive" and holds SW2 on. Ending the blanking on the delayed enable is
       the mend if a run shows an early opening.
     - No early opening in run X2: at ss_cold and 3.3 V every pulse after calibration opened
       SW2 at +58.5 to +71.3 uA in regulation and +55.5 to +61.3 uA in the startup run, on
       code 14.
   * - DR40
     - medium
     - The late enable delays the start transient rather than removing it, and the block
       bench's average (20 to 640 ns after enable) leaves out the first 20 ns and runs past the
       end of a short ff_hot pulse. The detector takes 13 to 17 pJ a pulse at ff_hot and 3.3 V
       against 13 pJ in the loss budget, and misses its 10 uA figure at tt and ff_hot.
     - The reader proposed holding ``nref`` between pulses with a switch in PM's drain. An
       NMOS switch there would need its gate about one HV threshold above ``nref`` (near
       0.7 V), which VLOGIC at 1.08 V does not give, and a PMOS switch cannot be turned off
       from VLOGIC with its source at VIN. This was reasoned, not simulated, and the late
       enable stays.
     - Row ``efficiency`` with the core extracted: 62.2% at ff_hot and 3.3 V in run X2, as in
       run S2 on the schematic (60.8% in run X1 before the late enable). The 10 uA figure stays
       on the pending list (``zcd_supply``).
   * - DR41
     - medium
     - The trim's unit is 0.24 mV and its LSB 0.71 mV at tt and 0.78 mV at ff_hot, so the
       search's rounding of up to one LSB is 114 uA at tt and 3.0 V and over 125 uA at ff_hot
       and 3.3 V. With the latch's +-20 uA a die can open near +145 uA. The 15 to 16 carry is
       level, so those two codes give one threshold.
     - This is DR34 with the drawn core's figures. A sixth bit is excluded by the
       specification's 5-bit trim.
     - Open with DR34 (``zcd_step_gap``). Row ``zcd_current_mismatch`` covers eight samples
       at tt only, as the specification places it.
   * - DR42
     - low
     - ``nref`` rises while the detector is off, so calibration pulses (one a clock), pulses
       inside a burst and the first pulse of a burst start from different bias states, and
       the calibrated code holds in regulation only if ``vb`` settles by the crossing.
     - None needed.
     - Within each run of X2 the pulses after calibration open SW2 within 13 uA of each other
       (for example +58.5 to +71.3 uA at ss_cold and 3.3 V, -1.7 to +3.6 uA at ff_hot and
       2.0 V), first pulses of bursts included.
   * - DR43
     - low
     - The delayed enable was named ``late``, the name of the latch's output.
     - Renamed ``en_delayed``. The names are local to each subcircuit, so the nets never met.
     - LVS of the detector (run U).
   * - DR44
     - high
     - Found in the CI run of 5bd38cf (run T), not by the reader. At ff_hot and 3.3 V the
       ``ontime`` bench cut the first pulse's phase B to 32.9 ns, because ``zc`` took 32 to
       34 ns to fall after SW2 closed and the blanking had shrunk to 27.5 ns. SW2 opened near
       1.7 mA. The regulation and startup runs did not show it.
     - The blanking capacitor is now 4.7u by 4.7u (about 45 ns at ff_hot, 75 ns at tt).
     - Project row ``phase_b``: every pulse of the ``ontime`` bench at least 150 ns, at every
       corner and both VIN ends (213 to 394 ns before CI).
   * - DR45
     - medium
     - Found by the logic bench around the model, not by the reader. ``fired`` lasted one
       clock, so with ``pulse_done`` held low, or a calibration pulse ending on the 3 us
       timeout, ``cal_ctrl`` requested a pulse every other clock over the unfinished one, and a
       pulse whose ``pulse_done`` came after the next edge cast no vote.
     - ``fired`` holds until ``pulse_done`` is seen.
     - Row ``logic_bench``: its five checks of these cases pass, and the whole circuit runs the
       changed RTL in CI.

Review of the model, logic and drawn core
------------------------------------------

The tree with every row built was run as it landed (one clean-clone CI run, K4) and read: the
regulation deck at tt, 3.0 V and at ss_cold, 2.0 V with LX, the strobe and the latch saved, the
bias block alone with VIN ramped and VLOGIC absent, and the netlists, faults, tests and
documents. A reader who had only the specification and the revised plan (off state, on-time,
load-step benches, CPU budget) then worked cases through it without simulation. Two of that
reader's five findings were dropped on checking the project: forced calibration pulses are
already skipped while OUT is above VREF, and the efficiency post already counts the capacitor's
energy between unequal valleys.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR46
     - high
     - The bias block alone, VIN ramped in 20 us with VLOGIC and EN at 0: its enable shifter
       has no defined state, ``en_hv`` settles at VIN and ``en_hv_b`` near 1.3 V, so XMD2 is
       off while XMD1 conducts. 15.7 uA from VIN at tt and 14.2 uA at ss_cold with 3.3 V.
     - Every VLOGIC-to-VIN shifter settles disabled without VLOGIC, and the macro off draws
       at most 0.1 uA.
     - Later: built in the off-state work with an ``off_state`` bench and its rows
       ``off_current_no_vlogic``, ``off_current`` and ``vlogic_loss``.
   * - DR47
     - medium
     - The detector's block benches biased it from an ideal 100 nA at every corner, while on
       chip it gets about 69 nA at ss_cold and 194 nA at ff_hot, so ``trim_low``,
       ``trim_high`` and the model's detector thresholds were taken at a bias it never has.
     - ``zcd.sp`` and ``zcd_carry.sp`` take the detector's current from the bias block, as
       the comparator bench does.
     - Rows ``trim_low`` and ``trim_high`` of the detector's sign-off, and the model bench,
       which runs ``zcd.sp`` at each corner.
   * - DR48
     - medium
     - When ``zc`` never fell in phase B, the on-time bench took the start of phase B as the
       trip and fed the model the peak current and the blanking as a working detector's
       figures. Its strobe was loaded by 5 fF, where the latch's input is about 13 fF plus
       overlap.
     - Such pulses are counted in ``zc_missing`` and no trip is made up; the strobe drives a
       polarity latch.
     - Project row ``detector_trips`` (``zc_missing`` at most 0) at every corner and both VIN
       ends.
   * - DR49
     - medium
     - The model driver's block parameters (phase-A charge and quiescent power taken from the
       pulse energies, delays moved by the comparator offset) had no known-answer test, so a
       sign slip passed. The datasheet generator dropped a value that was not a number.
     - Known-answer tests. A value that is not a number fails the generator.
     - ``tests/test_model.py`` and ``tests/test_datasheet.py``.
   * - DR50
     - low
     - The trim's common switch XST (2 um) carries up to 1.64 uA against 1/6 um a unit in the
       bit switches, contrary to its comment. Two comments are wrong or historical, and the
       late enable's delay is given at tt only.
     - XST widened with its current, comments corrected, the delay printed at every corner.
     - Later: built with the finer trim step (DR56).
   * - DR51
     - low
     - ``test_latch_flip`` used equal delays and widths, so a swapped minimum and maximum
       passed. ``test_logic`` re-ran the logic bench and its planted fault, which sign-off
       judges.
     - Unequal values in both orders. The runner's tests use case inputs only.
     - ``tests/test_latch_flip.py`` and ``tests/test_logic.py``.
   * - DR52
     - low
     - This record said that readers worked cases "by hand", and the datasheet and pending
       list cited budgets by the plan's name instead of by their numbers.
     - "Without simulation", and each budget as its number.
     - This document, the datasheet and ``signoff/pending``.
   * - DR53
     - high
     - Run K4 used 369 CPU minutes and about 3.6 million whole-circuit time points, and the
       project's own CI run took 60.2 minutes on 8 cores against the 30-minute aim. A 2-core
       machine holds about 220 CPU minutes in CI's 120 minutes, so CI would not finish there.
       The twelve light-load regulation runs each repeated a calibration, and the fourteen
       startup runs waited at 150 uA for OUT to climb back from 0.5 V.
     - One regulation run a corner and VIN end with load steps to 150 and 40 uA, mismatch on
       the regulation bench at 150 uA, startup runs that end a few pulses after calibration,
       reltol 5e-4 in the whole-circuit decks, and ``latch_flip`` at fewer conditions.
     - CI's CPU total, printed at the end of ``.ci/run``, and the cost report of every run.
       Run E2 (``.ci/run`` of e085ff0 on a clean clone): 239 CPU minutes and 43 minutes of
       wall time on 8 cores, 2.43 million points against about 3.6 million. Still over
       200 minutes, because the regulation deck stays at reltol 1e-4 (failures, reltol 5e-4
       on the whole-circuit decks), so the item stays open as ``ci_cost``.
   * - DR54
     - high
     - The on-time's peak window is 1.6 to 2.4 mA, a ratio of 1.50. The rppd and MIM corners
       alone move RC by +21% and -19%, a ratio of 1.49, and each ns from trip to SW1 off adds
       14 to 27 uA. No centring of an RC-timed on-time fits.
     - Trip referred to OUT on the VIN side, turning SW1 off directly, with passives of the
       smallest RC spread. If still out, three recorded attempts and the row out of reach.
     - Later: the on-time work. Row ``ontime_peak`` stays on the pending list.
   * - DR55
     - medium
     - A load-step run at ss_cold and 2.0 V with the steps at fixed times took about 117,000
       points, and CI would then sum near 200 CPU minutes with no room for a fault aimed at a
       regulation row.
     - The deck steps the load once the bursts into the resistor are recorded and stops after
       two bursts at each level. The planted faults aim at short benches.
     - The cost report's largest runs in run E2: the idle record (294,381 points), then the
       load-step run at ss_cold and 3.3 V (120,038 points, 11 minutes of wall time beside seven
       other runs).
   * - DR56
     - medium
     - The carry rule (under two nominal steps at three sigma) lets a die that lands on a wide
       step open SW2 at +180 to +200 uA at ff_hot and 3.3 V, where a step is largest. The eight
       mismatch samples run at tt only.
     - Every local step under 130 uA at SW2's resistance at ff_hot and 3.3 V, with a finer
       step and a smaller detector offset.
     - Later: a project row on the widest local step over 30 samples (``zcd_step_gap`` on the
       pending list until then).
   * - DR57
     - medium
     - ``taubuck/cost.py`` reported ngspice's "Transient analysis time" as CPU minutes, but
       ngspice measures it as elapsed time: the same deck took 8.5 ms a point beside 16 other
       processes and 3.7 ms alone.
     - The report labels it wall time and totals the points. CI takes its CPU total from the
       OS.
     - ``tests/test_cost.py``; the CPU total at the end of ``.ci/run``.

The ``latch_flip`` row ran at all four combinations of the VIN and VLOGIC ends at each
corner, twelve runs. Run E1, ``signoff sim signoff/taubuck.toml latch_flip --corner
tt,ss_cold,ff_hot`` on the circuits and latch bench of 288d3c5, gave the flip points below
(uA). At every corner the highest flip point is at VIN 2.0 V with VLOGIC 1.08 V and the lowest
at VIN 3.3 V with VLOGIC 1.32 V, so CI keeps those two ends as the rows
``latch_flip_low_rails`` and ``latch_flip_high_rails``, six runs in place of twelve.

=========  ===============  ===============  ===============  ===============
Corner     2.0 V, 1.08 V    2.0 V, 1.32 V    3.3 V, 1.08 V    3.3 V, 1.32 V
=========  ===============  ===============  ===============  ===============
tt         +7.3             -3.2             +4.9             -9.6
ss_cold    +17.8            +2.4             +15.5            -4.3
ff_hot     +3.5             -8.0             -2.0             -15.6
=========  ===============  ===============  ===============  ===============

Review of the on-time change
----------------------------

The on-time ramp is now divided onto a node compared with VREF by a comparator on VIN, whose
latch turns SW1 off directly and lets SW2 close. A reader who had only the specification and
the plan with this change worked cases through it without simulation and found the faults
below (DR59 to DR65). Headroom of the comparator at 2.0 V and 0 C (0.42 V left for the tail
against about 0.15 V needed), kick-back onto VREF (under 0.2 mV of mean shift), start-up from
0 V, EN low in phase A, calibration pulses and a phase B that ends on the timeout were found
sound. Run A0 is ``signoff sim signoff/taubuck.toml regulation --corner ff_hot --at vdd=3.3
--at vlogic=1.08 --at temp=0,70 --at rload=6.5k`` on d873927 with the row of DR58 added.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - DR58
     - high
     - ff, 3.3 V, VLOGIC 1.08 V: the VLOGIC on-time inverter tripped early, 1.52 mA peaks,
       58.66 to 59.57% efficiency (run A0).
     - A VIN comparator against VREF turns SW1 off directly.
     - Project row ``efficiency_low_vlogic``.
   * - DR59
     - high
     - The lift of the trip grows by half from 0 to 70 C while RC hardly moves, so slow
       passives at 70 C and 2.0 V reach about 2.47 mA and fast passives at 0 C and 3.3 V about
       1.57 mA (estimate), a ratio of 1.57 against the window's 1.50.
     - None to the row. The lift is kept, because it holds every sign-off corner in the window.
     - Row ``ontime_peak`` at every corner and both VIN ends. Run C2 of Block benches at the
       corner crossings gives 2.450 to 2.460 mA at ss_hot and 2.404 to 2.429 mA at
       ff_passives_wcs, listed as ``crossing_ontime``.
   * - DR60
     - high
     - Larger pulses at ss_cold and 2.0 V (about 8.5 mV each) take OUT to VREF after about 17
       calibration pulses, after which clocks wait for the load, so enable to ``cal_done`` could
       reach about 68 us.
     - None. The startup runs calibrate in 39.8 and 41.8 us at ss_cold (run E5, the
       ``.ci/run`` of 7f0bdd5).
     - Row ``calibration_time`` at every corner and both VIN ends.
   * - DR61
     - medium
     - With SW1 off at the trip, SW2 waited for the sequencer and its shifter: 10 to 11 ns of
       dead time at ss_cold and 14 to 15 pJ a pulse in SW2's body diode (``ontime`` bench).
     - SW2 also closes on ``trip`` while ``sw1_held`` is high, 1.5 to 2.6 ns after SW1 opens.
     - No row of its own. The efficiency rows, ``shoot_through`` and ``node_excursion``.
   * - DR62
     - high
     - VLOGIC collapsing in phase A removes the comparator's bias, so ``trip`` never sets and
       SW1 would stay on.
     - None in the sequencer: without VLOGIC the SW1 shifter's weak pulls turn SW1 off, as
       before the change, and ``sw1_held`` then releases the trip path to SW2.
     - Later: the ``off_state`` bench (DR46), on the pending list.
   * - DR63
     - medium
     - At ff_hot and 3.3 V, X passes an NMOS threshold about 29 ns into phase A, while the
       comparator's bias takes 10 to 15 ns to come up with its outputs floating, so a pulse
       could end at once.
     - The comparator's output is held untripped until the latch is set, its first stage is
       cleared while idle, and its bias and the set both wait for X above an NMOS threshold.
     - Rows ``ontime_peak`` and ``phase_b``, where a pulse ended early shows as a low peak.
   * - DR64
     - low
     - The plan's 1 pJ a pulse for the comparator leaves out its three branches and the
       ``trip`` node: about 3 pJ, a point of efficiency.
     - Bias only in the last half of the ramp, 3.4 pJ a pulse from VIN at ff_hot and 3.3 V
       (``ontime`` bench, sequencer's VIN pin), and the plan's loss table corrected.
     - The efficiency rows and ``efficiency_low_vlogic``.
   * - DR65
     - low
     - About six more edges a pulse could add some 10% to the time points of a whole-circuit
       run.
     - None. Larger peaks mean fewer pulses a burst.
     - CI's cost report and CPU total. Side by side on one machine, the three regulation runs
       at tt took 188,220 points and 1,420 s on 29cc90c against 199,394 and 1,347 s on
       d873927. The startup deck needs reltol 2e-4 (design failures), about a quarter more
       points than 5e-4.

Review runs
-----------

The rows of ``make reviews`` are the project's own, kept outside CI because each run takes 4 to
17 CPU minutes. These runs are at tt only. Runs R1 (``low_precharge``,
``light_load_calibration`` and ``detector_stuck``) used the circuit of commit 1f08af2 with the
review decks added, before the power-on reset and the SW2 shifter capacitor, and 39,098 to
152,236 time points. Run R2 (``restart``) used the circuit with both, and the startup deck
starting with ``uic``, and 100,613 points.

Run L is ``signoff sim configs/reviews.toml light_load_calibration --corner ss_cold,ff_hot --at
vdd=2.0,3.3`` on commit 6c03695, the slow and fast corners that DR14 was expected to stall at.
None of the seven that completed stalled. The two runs at ss_cold and 3.3 V were read again by
the startup post of this tree, which counts OUT above VREF at the end of calibration as
reached, since the post then in use stopped on them.

=================  =======  ============  ==========  =========  ==============
Corner             VIN (V)  Load (uA)     Done (us)   Code       Valley (mV)
=================  =======  ============  ==========  =========  ==============
ss_cold            2.0      40            36.8        16         -1.6
ss_cold            2.0      92            38.8        16         -3.1
ss_cold            3.3      40            37.8        16         -1.7
ss_cold            3.3      92            38.8        16         -3.0
ff_hot             2.0      40            28.8        19         -0.8
ff_hot             2.0      92            28.8        19         -1.6
ff_hot             3.3      40            28.8        19         -0.9
ff_hot             3.3      92            no figure   no figure  no figure
=================  =======  ============  ==========  =========  ==============

The ff_hot run at 3.3 V and 92 uA stopped with timestep too small at 42.8 us, after
calibration, and stays on the pending list with the others' figures.
