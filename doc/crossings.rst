Block benches at the corner crossings
=====================================

The three sign-off corners always pair the same ends of each range. Slow devices go with
0 C, 2.0 V, VLOGIC 1.08 V and worst-case passives, and fast devices with 70 C, 3.3 V,
VLOGIC 1.32 V and best-case passives. A block that depends on one of these ends against
another is never shown the other pairing. We ran the short block benches once, outside CI,
at six corners that break the pairing, and at the three sign-off corners beside them.

Every run is on the hand-written schematics in ``spice/``, with the kit's corner models, a
fixed seed and one ngspice thread. The polarity latch and the detector are the exception: they
are drawn, and their runs use the netlists extracted from ``build/gds``. The detector tables
below were made on its schematic, before it was drawn, and run V gives the drawn one.

Corners
-------

Each crossing takes VLOGIC from the other end of its range than the sign-off corner of the
same process. HBT models follow the resistors and capacitors. No block here contains an HBT.

=================  =======  =====  ====  ======  =========  =====================================================
Corner             Process  VIN    Temp  VLOGIC  Passives   Case added
=================  =======  =====  ====  ======  =========  =====================================================
tt                 tt       3.0 V  27 C  1.20 V  typical    sign-off
ss_cold            ss       2.0 V  0 C   1.08 V  wcs        sign-off
ff_hot             ff       3.3 V  70 C  1.32 V  bcs        sign-off
ss_cold_3v3        ss       3.3 V  0 C   1.32 V  wcs        slow and cold at the high input
ff_hot_2v0         ff       2.0 V  70 C  1.08 V  bcs        fast and hot at the low input
ss_hot             ss       2.0 V  70 C  1.32 V  wcs        slow devices with the least headroom, hot
ff_cold            ff       3.3 V  0 C   1.08 V  bcs        fast devices with the largest currents, cold
ff_passives_wcs    ff       3.3 V  70 C  1.08 V  wcs        least bias current against the most leakage
ss_passives_bcs    ss       2.0 V  0 C   1.32 V  bcs        most bias current through slow devices at 2.0 V
=================  =======  =====  ====  ======  =========  =====================================================

The last four need a choice of VIN. ss_hot keeps slow devices at 2.0 V, where headroom is
smallest, because ss_cold_3v3 already covers slow devices at 3.3 V. ff_cold keeps fast
devices at 3.3 V for the same reason. The two passive corners start from the sign-off corner
of their process and swap only the passives and VLOGIC. With high rhigh the bias current is
lowest, and fast devices at 70 C and 3.3 V leak the most, so the leak pull-down that keeps
the comparator's ``present`` low and the starved stages see their worst ratio at
ff_passives_wcs. ss_passives_bcs is the reverse case, the highest bias current through slow
devices at 2.0 V.

Runs
----

``make crossings`` runs the block benches of ``configs/crossings.toml`` at every corner of it
in one ``signoff sim`` call, four runs at a time, and ``bias_startup`` in a second call with
both VIN ramps. The benches and corners are listed in the Makefile. Each run's deck, log and
figures stay under ``build/signoff/crossings``, and signoff's ``spec/table.md`` there lists what
every run printed. The configuration has no ``[[spec]]`` rows, so signoff judges nothing
there. The figures below were compared with the block targets for this note, from the shell
loop that the target used before, one run at a time. All 45 runs completed.

To tell VIN from VLOGIC at two findings, we also ran single sign-off corners with one value
changed, for example ``signoff sim configs/crossings.toml comparator --corner ss_cold --at
vdd=3.3``.

==============  ====================================  ================================
Bench           Deck                                  Cells on transistors
==============  ====================================  ================================
bias            ``benches/blocks/bias.sp``            bias
bias_startup    ``benches/bias_startup.sp``           bias, at ``tramp`` 1 us and 1 ms
comparator      ``benches/blocks/comparator.sp``      bias, comparator
zcd             ``benches/blocks/zcd.sp``             bias, zcd
polarity_latch  ``benches/blocks/polarity_latch.sp``  polarity_latch
==============  ====================================  ================================

The detector figures below were taken when the detector deck had an ideal 100 nA source in
place of the bias block, so the spread of the reference (35 to 97 nA over these corners) is not
in them. The deck now takes the bias block's output (DR47), and the crossings have not been run
again since.

Results
-------

Figures outside their target are marked with an asterisk.

Bias
~~~~

The reference must give at least 25 nA after a VIN ramp and settle within the 15 us that
the logic allows. ``iref`` after the ramp equals the settled ``ibias_cmp`` of the bias
bench to four digits at every corner, for both ramps.

=================  ==========  ============  ============  =============
Corner             iref (nA)   Settle (us)   bias_ok (us)  VIN peak (uA)
=================  ==========  ============  ============  =============
tt                 54.6        3.76          0.09          41.5
ss_cold            34.6        4.47          0.42          18.5
ff_hot             97.0        3.00          0.07          51.0
ss_cold_3v3        37.3        4.43          0.09          50.5
ff_hot_2v0         91.1        3.02          0.20          18.5
ss_hot             51.4        4.08          0.34          16.8
ff_cold            66.3        3.29          0.06          62.7
ff_passives_wcs    55.0        4.07          0.08          51.8
ss_passives_bcs    61.0        3.25          0.35          19.5
=================  ==========  ============  ============  =============

Settling is the last time ``ibias_cmp`` leaves 10% of its final value, from enable. The VIN
peak is the overshoot at enable, which has no limit of its own.

Comparator
~~~~~~~~~~

The delay must stay under 2.5 us with OUT ramping at 10 mV/us through VREF, and ``cmp_low``
must be asserted while the comparator is unbiased. The start-up offset is designed for
about 100 mV.

=================  ===========  ===========  ===========  ============  ========  ===============
Corner             Fall (us)    Rise (us)    Center (mV)  Start-up      Iq (nA)   cmp_low unbiased
                                                          offset (mV)
=================  ===========  ===========  ===========  ============  ========  ===============
tt                 1.92         1.18         3.7          96.7          178       1.20 V
ss_cold            2.11         1.52         3.0          91.5          114       1.08 V
ff_hot             1.55         0.88         3.3          113.1         316       1.32 V
ss_cold_3v3        2.34         1.47         4.4          85.9          123       1.32 V
ff_hot_2v0         1.38         0.88         2.5          118.2         296       1.08 V
ss_hot             1.86         1.31         2.8          117.3         169       1.32 V
ff_cold            1.72         1.00         3.6          87.8          216       1.08 V
ff_passives_wcs    2.06         1.16         4.5          107.5         181       1.08 V
ss_passives_bcs    1.57         1.12         2.2          94.9          198       1.32 V
=================  ===========  ===========  ===========  ============  ========  ===============

Fall is from OUT rising through VREF to ``cmp_low`` released, and rise the reverse.
``cmp_low`` is also asserted at every corner after the comparator is disabled with OUT above
VREF.

The figures above are from the comparator with its tail raised from 50 to 62 nA, run on their
own with ``signoff sim configs/crossings.toml comparator`` at each corner. With the 50 nA tail
the fall took 2.57 us at ss_cold_3v3, over the 2.5 us budget, and 2.32 us at ss_cold.

Zero-crossing detector
~~~~~~~~~~~~~~~~~~~~~~

The trim must span -11 to +4.5 mV at LX in steps of about 0.5 mV, and the delay must stay
within 16 to 30 ns. The threshold is the static trip point from the deck's DC sweep. The
delay is read on the 60 uV/ns ramp at codes 0, 16 and 31. These rows are from the resized
detector of DR25 and were run again on their own (``signoff sim configs/crossings.toml zcd``
at the nine corners). Its ramp now runs to +22 mV, because code 31 trips above the old +10 mV
end at ff_hot.

=================  ============  ============  ============  ==========  ============
Corner             Code 0 (mV)   Code 16 (mV)  Code 31 (mV)  Step (mV)   Delay (ns)
=================  ============  ============  ============  ==========  ============
tt                 -12.3         -2.4          6.4           0.60        20.4 to 22.4
ss_cold            -13.6         -3.5          5.5           0.61        29.3 to 29.8
ff_hot             -12.5         -1.7          7.6           0.65        20.1 to 22.3
ss_cold_3v3        -11.6         -2.3          5.8           0.56        21.1 to 21.8
ff_hot_2v0         -14.3         -2.8          7.2           0.69        23.3 to 25.3
ss_hot             -14.8         -3.0          7.2           0.71        22.8 to 25.4
ff_cold            -11.4         -2.3          5.8           0.55        19.9 to 21.4
ff_passives_wcs    -13.2         -2.8          6.3           0.63        18.8 to 19.7
ss_passives_bcs    -13.4         -2.9          6.1           0.63        24.5 to 26.8
=================  ============  ============  ============  ==========  ============

With mismatch the span must also hold the detector's offset. Over 30 samples at tt the code 16
threshold has a sigma of 1.95 mV and code 31 a lowest value of +1.9 mV.

The table above is from the binary trim. With the sub-binary trim of DR33 (commit e74b864) the
same deck gives -12.7, -2.9 and +6.4 mV at codes 0, 16 and 31 at tt, -13.6, -3.9 and +5.5 mV at
ss_cold and -13.2, -2.4 and +7.6 mV at ff_hot, with delays of 20.2 to 29.3 ns. Code 0 is
-11.7 mV at its worst crossing (ff_cold). Over 30 samples at tt the code 16 sigma is 2.15 mV,
and the widest step between adjacent codes is 1.24 mV, from code 1 to 2 (``zcd_carry`` bench).

The drawn detector with its late enable (run V, ``signoff sim configs/crossings.toml zcd`` at
the six crossings on the extracted netlist, commit 00c5f9d)
keeps the span. Code 0 lies between -12.1 mV (ff_cold) and -15.6 mV (ss_hot), code 31
between +5.7 mV (ss_cold_3v3) and +7.4 mV (ff_hot_2v0), and the delay at code 16 is 29.1 to
37.7 ns. The VIN current while on is 9.2 to 10.8 uA at code 16. The sign-off corners are in
Drawn blocks (run U).

Polarity latch
~~~~~~~~~~~~~~

The latch must decide a 0.3 V swing within 10 ns and give the right polarity at +-20 mV. The
times are from the strobe edge to ``late`` at VLOGIC/2, the slower of the two polarities. The
figures are from the extracted layout with the hold-stage NMOS at l=1u, run with
``signoff sim configs/crossings.toml polarity_latch`` on the layout commit. The schematic of
the first cut, with estimated wire loads and l=2u, gave 9.0 ns at ss_cold.

=================  ================  ================  ===============
Corner             0.3 V (ns)        20 mV (ns)        Polarity
=================  ================  ================  ===============
tt                 4.6               5.1               right
ss_cold            8.2               9.1               right
ff_hot             3.3               3.6               right
ss_cold_3v3        4.2               4.6               right
ff_hot_2v0         5.2               5.7               right
ss_hot             4.7               5.2               right
ff_cold            4.7               5.2               right
ff_passives_wcs    5.2               5.7               right
ss_passives_bcs    4.2               4.6               right
=================  ================  ================  ===============

On-time generator and pulse rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``ontime`` and ``pulse_rails`` benches hold the sequencer and power stage with the real
bias and detector, at trim code 16. The peak inductor current of each pulse in a three-pulse
burst must stay within 1.6 to 2.4 mA (row ``ontime_peak``). Over a pulse no internal node of
the power stage or the sequencer may fall below -150 mV (row ``node_excursion``) or rise more
than 150 mV above its own rail (row ``node_excursion_high``). The rows sweep VIN over 2.0 and
3.3 V at each sign-off corner. A crossing fixes its own VIN, so each bench was run once at
each of the nine corners, at the VIN of the corner. Both benches run on the schematics.

The figures are from run C2, on the tree of commit 7f0bdd5, where the on-time ramp is divided
onto a node compared with VREF by a comparator on VIN. It ran the two benches and
``latch_flip`` once at each of the nine corners, at the corner's own VIN and VLOGIC::

    signoff sim configs/crossings.toml ontime pulse_rails latch_flip --corner tt,ss_cold,ff_hot,ss_cold_3v3,ff_hot_2v0,ss_hot,ff_cold,ff_passives_wcs,ss_passives_bcs -j 8

Every one of the 27 runs completed. Figures outside their row are marked with an asterisk.

=================  =====  ======  ================  ========  ==========  =========  =========  ==========
Corner             VIN    VLOGIC  Peak (mA)         On-time   Wait (ns)   Node low   Node high  Latch flip
                                                    (ns)                  (mV)       (mV)       (uA)
=================  =====  ======  ================  ========  ==========  =========  =========  ==========
tt                 3.0 V  1.20 V  2.007 to 2.040    89.9      226 to 237  -94.5      87.3       -3.4
ss_cold            2.0 V  1.08 V  2.333 to 2.334    179.0     421 to 450  -99.3      66.8       +17.6
ff_hot             3.3 V  1.32 V  1.798 to 1.816    69.7      124 to 128  -107.1     92.9       -14.8
ss_cold_3v3        3.3 V  1.32 V  2.380 to 2.393    93.5      375 to 404  -94.1      98.2       -4.0
ff_hot_2v0         2.0 V  1.08 V  1.741 to 1.795    131.3     122 to 125  -81.1      75.2       +3.7
ss_hot             2.0 V  1.32 V  2.450 to 2.460*   186.3     268 to 285  -85.6      83.6       +5.8
ff_cold            3.3 V  1.08 V  1.697 to 1.751    67.1      169 to 175  -90.6      100.8      -7.1
ff_passives_wcs    3.3 V  1.08 V  2.404 to 2.429*   95.5      212 to 224  -80.8      94.3       +1.0
ss_passives_bcs    2.0 V  1.32 V  1.698 to 1.705    128.2     213 to 221  -97.6      105.4      -1.8
=================  =====  ======  ================  ========  ==========  =========  =========  ==========

The peak is ``ipk_ma`` over the three pulses. The on-time is ``ton_ns`` of the first pulse,
from ``hs_on`` rising to ``hs_on`` falling. The wait is ``wait_ns`` and ``wait2_ns``, from
``pulse_done`` to the next pulse. The node columns are ``node_low_mv`` and ``node_high_mv``
of ``python3 -m taubuck.rails xps xsq``. The latch flip is ``latch_flip_ua`` of the
``latch_flip`` bench, whose rows hold it within +-20 uA.

What fails
----------

One finding at the sign-off corners misses its target, and the on-time peak misses at two
crossings. The comparator's finding at the crossings has been mended.

- **Comparator delay at ss_cold_3v3 (mended).** The fall delay was 2.57 us against 2.5 us,
  0.07 us (3%) over, with 2.32 us at ss_cold. VIN set it. ss_cold with only VIN at 3.3 V gave
  2.57 us, and with only VLOGIC at 1.32 V gave 2.32 us. The tail is now 62 nA, which gives
  2.34 us at ss_cold_3v3 and adds 12 to 23 nA of quiescent current.
- **Detector current at ff_hot (sign-off).** The mean VIN current while the detector is on
  is 10.02 uA at code 31 against its 10 uA budget, and 9.99 uA at ff_passives_wcs. The resize
  raised it by about 1.1 uA at tt, 250 nA of which is the doubled PD current.
- **On-time peak at ss_hot and ff_passives_wcs (not mended).** The three pulses peak at
  2.450 to 2.460 mA at ss_hot and 2.404 to 2.429 mA at ff_passives_wcs, against at most
  2.4 mA. Both pair the long RC of wcs passives (+21%) with 70 C, where the comparator's tail
  current, and with it the lift of the trip through ``XRS``, is largest, while RC hardly moves
  with temperature (DR59 of the design review). The crossings with bcs passives now hold the
  row: 1.697 mA at ff_cold and 1.741 mA at ff_hot_2v0, where the trip on VLOGIC gave 1.54 and
  1.30 mA before. The rppd and MIM corners alone move RC by +21% and -19%, so the row can be
  held at every crossing only with the lift no longer growing with temperature.

The first detector missed its span at ss_cold_3v3 (-9.9 to +3.8 mV) and ss_cold (+3.6 mV at
code 31), and its delay at ff_hot_2v0 (30.3 ns at code 0) and ff_hot (15.8 ns at code 16).
The resized detector meets both targets at every corner.

What drifts
-----------

- **Detector step at 2.0 V and 70 C.** The span covers -11 to +4.5 mV, but the step
  widens to 0.69 mV at ff_hot_2v0 and 0.71 mV at ss_hot, against 0.60 to 0.65 mV at the
  sign-off corners.
- **Enable peak of VIN current.** 62.7 uA at ff_cold against 51.0 uA at ff_hot. It has no
  limit of its own.
- **Comparator center and start-up offset.** Over the crossings the center spans 2.4 to
  4.9 mV and the offset 84.7 to 116.4 mV, against 3.2 to 4.0 mV and 90.6 to 110.9 mV at the
  sign-off corners.
- **Sequencer wait at ff_hot_2v0.** The wait after a pulse is 122 to 125 ns, against 124
  to 128 ns at ff_hot in run C2 and the 250 ns +-30% of ``signoff/pending`` (row
  ``sequencer_wait``). Its ramp ends at an inverter on VLOGIC. We did not check whether that
  explains the difference.
- **Highest node at ss_passives_bcs and ff_cold.** A node rises 105.4 and 100.8 mV above its
  rail, against at most 98.2 mV at the other corners of run C2 and the 150 mV of the row.

Note that the detector deck's DC sweep starts at -20 mV. A corner that moved code 0 below it
would fail its measure and void the whole detector run. The lowest code 0 is -15.6 mV at
ss_hot (run V).

The other figures hold at every crossing. The lowest reference current is 37.3 nA at
ss_cold_3v3, above the 34.6 nA of ss_cold. The latch is slowest at ss_cold, a sign-off
corner, and the crossings stay below 5.2 ns.

What was not run
----------------

- ``ontime``, ``pulse_rails`` and ``latch_flip`` at the other VIN end of each corner (run C2
  takes the corner's own VIN), and the other benches of ``make crossings`` on the tree of
  run C2.
- The whole-circuit benches, whose cost CI's cost report gives.
- Mismatch at the crossings. Every run is one sample with seed 1, and the detector's 30
  mismatch samples are at tt only.
- The crossings with VLOGIC at the same end as the sign-off corner, such as ss_cold_3v3 at
  1.08 V. The runs with one value changed show that the comparator and detector shifts follow
  VIN, not VLOGIC. The on-time trip is referred to VREF and no longer follows VLOGIC.
- The detector with its real bias, which its deck takes now, at the crossings.
