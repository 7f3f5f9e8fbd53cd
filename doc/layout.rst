Drawn blocks
============

Polarity latch
--------------

``layout/polarity_latch.py`` draws ``polarity_latch`` with klayout.db from the kit's SG13_dev
PCells (pmosHV, nmosHV, ntap1, ptap1), and ``make layout`` writes it to
``build/gds/polarity_latch.gds``. The cell is 24.3 um wide and 21.1 um high.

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
