Drawn blocks
============

Polarity latch
--------------

Both drawn blocks are placed by short klayout.db scripts from the kit's SG13_dev PCells
(pmosHV, nmosHV, rhigh, ntap1, ptap1). ``layout/rows.py`` holds what they share: a row of
devices with its source, drain and gate stubs, the Metal2 tracks of a routing channel, and
the taps. ``make layout`` writes ``build/gds/polarity_latch.gds`` and ``build/gds/zcd.gds``,
and ``make pictures`` the two pictures here.

``layout/polarity_latch.py`` draws ``polarity_latch``. The cell is 24.3 um wide and 21.1 um
high.

.. image:: polarity_latch.png
   :width: 540

The picture is made from the GDS by ``make pictures`` (``layout/snapshot.py`` with the kit's
layer colours), with the thick-oxide and PCell marker layers hidden.

Floorplan
~~~~~~~~~

We placed the devices in two hand-ordered rows, NMOS at the bottom over the ``gnd`` rail and
PMOS in one NWell under the ``vlogic`` rail. Taps sit under both Metal1 rails every 4 um.

- The input pair XPA/XPB is four 2 um fingers in ABBA order, each its own PCell, with the
  tail device XPT beside them.
- The regenerative pair XNA/XNB is four 1 um fingers in ABBA order, centred under the input
  pair, with the reset devices XRA and XRB on either side.
- The protection switches XSA and XSB flank the core on the NMOS row, so ``glx`` and ``gref``
  reach the input pair over similar lengths.
- The clock gating is at the left end, and the hold stage and output at the right end.

Routing
~~~~~~~

Every source, drain and gate runs straight to a horizontal Metal2 track in the channel between
the rows, or to its rail. NMOS terminals come up on Metal1. PMOS terminals come down on Metal3
through a Metal2 pad, so the stubs of the two rows can never touch. Nets that do not overlap
share a track, which keeps the channel to seven tracks. ``dl`` and ``dg`` lie on either side of
``clkb``, with ``glx`` and ``gref`` outside them, so the strobe edge couples into both alike.
``tail``, ``x1`` and ``x2`` have tracks of their own above the PMOS row, and ``ng`` and ``lx``
below the NMOS row.

The ports are labelled in the top cell: ``vlogic`` and ``gnd`` on their Metal1 rails, the
others on Metal2. ``vin`` has no device in the schematic and is a labelled Metal2 stub.

Results
~~~~~~~

The figures are from ``signoff run signoff/polarity_latch.toml`` on a clean clone of commit
2f445ad, on the netlist that Magic extracts from the GDS (capacitance only).

=============================================  ===========================================  =============
Figure                                         Result                                       Limit
=============================================  ===========================================  =============
DRC, kit deck in KLayout                       no violation                                 none
LVS against ``spice/polarity_latch.spice``     23 devices and 7 ports match
Wiring capacitance                             44.2 fF
Area                                           511 um²
Decision for a 0.3 V swing (row ``decision``)  4.64 ns tt, 8.24 ns ss_cold, 3.27 ns ff_hot  at most 10 ns
=============================================  ===========================================  =============

In the whole circuit, a start-up run at tt and 2.0 V with the extracted latch
(``signoff sim signoff/taubuck.toml startup --corner tt --at vdd=2.0 --samples 0``, commit
2f445ad) calibrated in 35.8 us to code 21, with SW2 opening at +15 to +30 uA and a valley of
-4.3 mV. The crossing corners are in ``crossings.rst``. The layout fault
``tests/faults/polarity_latch_tail_bar_missing.patch`` leaves the tail's two gate fingers
unjoined, and LVS catches it.

Not covered
~~~~~~~~~~~

- Mismatch. The row runs one sample at each corner, so the ABBA pairs are judged by their
  matched wiring only.
- Antenna rules and density, which the sign-off deck does not run on this cell.
- Wire resistance. The extraction is capacitance only.
- The whole circuit with the extracted latch at ss_cold and ff_hot, and every whole-circuit
  bench but the one start-up run above.

Zero-crossing detector
----------------------

``layout/zcd.py`` draws ``zcd`` with its trim array. The cell is 117.0 um wide and 94.8 um
high, most of it the 132 units of 0.3u/3u that set the bias and the trim.

.. image:: zcd.png
   :width: 540

Floorplan
~~~~~~~~~

The cell is a stack of six bands. Each band has an NMOS row under a channel of Metal2 tracks
and a second row above it, with a rail and its taps on the outer side of each row. From the
bottom up:

- Three bands hold NR and the five trim sinks, 107 units in six rows of 18 with a dummy at
  each end. Every unit has a twin at the point opposite the array's centre, drawn with its
  source and drain swapped, so each device has its centroid at the centre. The odd units
  pair off across the centre, and the one left over, of XT4, takes a corner opposite a
  dummy. NR and the two smallest bits fill the middle two rows, so the NR drains on
  ``nref`` need a track in one channel only. The three array channels share one set of
  tracks, which keeps the rows symmetric in height.
- One band holds NM, 25 units in a row of its own with a dummy at each end, under the input
  stage that its drain ``pbias`` feeds.
- The analog band has the VIN PMOS on top: the 100 nA diode and its 5x mirror as 0.5 um
  units (two and ten, centroid shared), then P1, P2 and PD as ABBAABBA around PD. Under the
  loads are S1 and S2 as ABBA, M1 and M2 as ABBA with a dummy at each end, the clamp XMC and
  the gain device M5, so ``out1`` stays within those devices.
- The logic band has the VLOGIC PMOS on top. The trim inverters and bit switches sit bit by
  bit at the left, each inverter's PMOS over its NMOS, with the late-enable stage after them.
  The output stage sits above M5, with R5 beside it as five 20 um rhigh strips in series.

The gates of every unit row share one poly bar along the row's inner edge, contacted at its
left end only, because a contact on every unit would load ``nref`` with its stub and poly.

Routing
~~~~~~~

Terminals reach their channel as in the latch, NMOS on Metal1 and the upper row on Metal3
through a Metal2 pad. Nets that leave their band run on vertical Metal3 trunks in a spine at
the left, which also joins the rails. ``out2`` and ``pbias`` each join two neighbouring bands
on a Metal3 riser of their own just right of the analog rows instead, and the ports that stay
in one band (``ibias``, ``lx``, ``trim[4:0]``, ``zc``) are labelled on their track. The array
channels have a 0.63 um pitch, and ``nref`` lies between ``gnd`` and the bottom row, away from
``nrs``.

The switched bias sets this order. At every enable ``nref`` comes down from VIN, and every
femtofarad on ``nref``, ``pbias`` and ``ibias`` lengthens the start, in which NM pulls
``pbias`` low and P2 draws tens of uA. The first drawing, with a trunk for every net and the
units dispersed over all six rows, put 311 fF of wiring on ``nref`` and 47 fF on ``ibias``,
and the detector drew 21 uA while on at tt, against 9.7 uA for the schematic. Scratch copies of
later extractions with the wiring of one net removed put the delay at about 0.7 ns a
femtofarad on ``out1`` and 0.3 ns on ``out2``, ``n2`` and ``n3``.

Late enable
~~~~~~~~~~~

S2 and the trim's switch XST close late, through two inverters whose second has a starved
PMOS (0.3u/2u) driving ``en_delayed``. Until then P2 has no path to ground and only charges
``vc`` and ``vb``, so the start costs little VIN current. Both switches open at once when
``zcd_en`` falls. ``en_delayed`` rises 41 ns after ``zcd_en`` at tt, 71 ns at ss_cold and
29 ns at ff_hot (scratch runs of the generated zcd deck with a measure added). At ss_cold ``vb`` then
reaches its operating point at about 140 ns, later than the shortest phase A there (91 ns at
3.3 V). While ``vb`` is high, M1 conducts more than M2 and the detector reads "current still
positive", so SW2 is held on. The crossing itself comes some 300 ns later.

Results
~~~~~~~

The figures are from ``signoff run signoff/zcd.toml`` on commit 00c5f9d (run U), on the netlist
that Magic extracts from the GDS (capacitance only). The schematic figures are from
``signoff sim configs/crossings.toml zcd`` on the schematic of 1c238f8, which carried
estimated wire loads and no late enable (run Y).

=============================================  ============================  =========================
Figure                                         Drawn (run U)                 Schematic (run Y)
=============================================  ============================  =========================
DRC, kit deck in KLayout                       no violation
LVS against ``spice/zcd.spice``                match, 12 ports
Wiring capacitance                             676 fF
Area                                           11,086 um²
Threshold at code 0 (row ``trim_low``, -11)    -13.1, -14.0, -13.4 mV        -12.7, -13.6, -13.2 mV
Threshold at code 31 (row ``trim_high``, 4.5)  6.4, 5.4, 7.8 mV              6.4, 5.5, 7.6 mV
Delay at code 16, 60 uV/ns at LX               31.6, 41.7, 31.5 ns           21.6, 29.0, 21.0 ns
VIN current while on, code 16                  10.4, 8.3, 11.8 uA            9.7, 8.4, 10.2 uA
=============================================  ============================  =========================

Each triple is tt, ss_cold and ff_hot. The thresholds are static (DC sweep of LX). The rows
span the thresholds that the calibration can land on, a loop delay of 30 to 45 ns and 6 mV of
offset either way.

The layout fault ``tests/faults/zcd_resistor_joins_swapped.patch`` draws R5's joins on the
wrong ends of its strips, so R5 no longer runs from ``vlogic`` to ``out2``. LVS catches it
(three resistors in the layout against one in the schematic).

In the whole circuit with the core extracted (run X2 of Design review, commit 660a4b7 with
Magic's netlist), efficiency into 6.5 kohm is 69.2% (3.3 V) to 83.3% (2.0 V) at tt, 75.1% to
86.8% at ss_cold and 62.2% to 78.9% at ff_hot, and SW2 opens at -3.5 to +66.6 uA at tt,
+58.5 to +93.7 uA at ss_cold and -1.7 to +6.7 uA at ff_hot. The startup runs calibrate to
codes 18, 14 and 19 in 27.8 to 42.8 us. The startup run at ff_hot and 2.0 V stopped with
timestep too small at 44.8 us, after calibration. With the trim units merged (commit 00c5f9d,
run X3) both ff_hot startup runs complete, on code 19 in 27.8 and 28.8 us.

Not covered
~~~~~~~~~~~

- Mismatch on the drawn array. The row runs one sample at each corner, and the kit's
  mismatch model does not see where a unit is drawn, so the common centroid is judged by its
  drawing only.
- Antenna rules and density, which the sign-off deck does not run on this cell.
- Wire resistance. The extraction is capacitance only.
