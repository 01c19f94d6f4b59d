Delay line
==========

``delay_line`` delays the rising edge of a strobe by an amount set by a 4-bit
code. The rising edge of ``in`` turns on a switch above an NMOS starve device,
which discharges the stage node ``y0`` at a current set by the code, and a
restoring inverter turns that slow ramp into the rising edge of ``out``. The
falling edge of ``in`` resets ``y0`` through a PMOS, so ``out`` falls within
100 to 180 ps and the line is ready for the next strobe. The node between the
switch and the starve device is pulled to ground by the starve device between
strobes, so every node is at a defined voltage when an edge arrives.

The starve device mirrors the current of a binary DAC on ``vbn``. The DAC has
64 always-on unit fingers and a bit k of 2^k unit fingers behind a switch on
its inverted bit, so a set code bit switches its units off and the delay
rises with the code. A PMOS diode takes the DAC current, and a copy of twice
its size feeds the NMOS diode on which the starve device sits. Every DAC and
mirror device is built from identical fingers, because the current per width
of these devices changes with the finger width.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - strobe whose rising edge is delayed; it must stay high until ``out``
       has risen
   * - out
     - output
     - delayed rising edge, not inverted; falls soon after ``in`` falls
   * - c0 .. c3
     - input
     - code, c3 most significant; a higher code gives a longer delay
   * - pd
     - input
     - power-down, active high; cuts the DAC and mirror currents and turns
       the starve device off
   * - vbn
     - input
     - gate bias of the DAC fingers, from the reference and the wake buffer
   * - vdd, vss
     - supply
     - 1.2 V and ground

Sizes
-----

``make sizes`` runs ``design/uwb_tx/sizing.py``, which sizes the line on its
schematic and writes ``design/uwb_tx/sizes.toml``. It searches the stage count
(one or two stages), the base of the DAC, the fingers of the starve device and
of the NMOS diode, and the restoring inverter. For each candidate it solves the
unit current for a 50 ps span at mos_tt, and then measures at the other corners
with the current scaled as the trim would scale it. A candidate is kept when
its span is at least 44 ps and its largest step at most 4.5 ps at every corner,
an edge 5 ns after another moves by at most 1 ps at mos_tt and mos_ss, the line
draws at most 50 uA and code 8 takes at most 300 ps. Of those, the one whose
code-8 delay moves least between 1.14 V and 1.26 V, at the worse of mos_tt and
mos_ss, is chosen. The search took 117 s with ``--jobs 7`` (``make sizes`` of
2026-12-23).

The chosen line has one stage, a base of 64 fingers of 2/2 um, a starve device
of three 1/2 um fingers on a diode of four, and a restoring inverter of
5/2.5 um. ``tests/test_schematic_sizes.py`` holds the schematic and the bench to
the table, and ``tests/test_sizing.py`` holds the sizing model to the
schematic.

Layout
------

The layout generator ``design/uwb_tx/delay_line_layout.py`` places the kit's
PCells in tap-ringed groups. The stage sits at the left in a block of its own.
Its PMOS devices face their NMOS partners across a channel of Metal1 tracks
and Metal2 stubs, and the switch node is strapped in Metal2 along the back of
its group. Only the stage's input, output, ``vn`` and the supplies leave that
block, each through one bridge into the shared Metal3 channel. No Metal3 track
runs over the stage. The DAC, the mirrors and the code logic share the Metal3
channel, which carries ``vbn``, the code bits and their inverses, ``pd`` and
``pdb``, the supplies, and the static bias nets ``ndac``, ``vp`` and ``vn``.
The cell measures 176 um by 18 um.

.. list-table:: Extracted wiring capacitance of the stage nets
   :header-rows: 1

   * - Net
     - Layout
     - fF
   * - x2, worst stage net of the earlier line
     - stage nets through the shared channel
     - 5.42
   * - y0
     - local block
     - 3.56
   * - s0
     - local block
     - 1.48
   * - out
     - local block, bridged as a port
     - 3.66

The figures are the sums of the capacitors on each net in the netlist that
``signoff extract signoff/uwb_tx.toml delay_line`` writes. Those of ``y0``,
``s0`` and ``out`` were first written on 2026-12-23, and the extraction in the
full ``signoff run signoff/uwb_tx.toml`` of 2026-12-24 gives the same. The
``x2`` figure is from the first line, which the present layout replaced on
2026-12-23, and the run that extracted it is not recorded.

Testbench
---------

The ``delay`` bench drives the extracted line from an ideal reference current
into 16 unit fingers on ``vbn``. These fingers take no mismatch, because every
line of the block shares the reference. The bench first sets the reference
current in the steps of the 5-bit trim ``bt``, which is linear in current from
1/1.4 to 1/0.6 of nominal, so no step exceeds 4.3 % of the delay. It measures
code 8 at the nominal current, predicts the step from delay as the inverse of
current, and tries that step with both neighbours. Where the nearest step is
more than one step from the prediction, it refits with a fixed part and tries
again, and it widens the window until the nearest step has both neighbours
tried. The target is the extracted line's code-8 delay at mos_tt and the
nominal current, 296.28 ps. It is set once, in ``design/uwb_tx/target.spice``,
which the ``delay``, ``lobe`` and ``fixed`` benches include and the tests
read. The measure ``python -m cunning.analysis.delay``
checks the deck's choice against the trials in the log and gives no code
figure where the nearest step is more than 3 % from the target.

With the trim applied, the bench runs the 16 codes, each from its own
operating point, and then four strobes at code 8: one from rest and one 5, 10
and 20 ns after the one before. A run takes 3.6 to 3.7 s of one core at
mos_ss (five reruns, on 2026-12-23, of the deck that ``signoff sim`` left).

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - trim_rung, trim_scale, trim_error_pct
     - trim step chosen, its current scale, and the code-8 delay's distance
       from the target
   * - nominal_mid_ps
     - code-8 delay at the nominal current, before the trim
   * - min_step_ps, max_step_ps, span_ps, mid_ps
     - least and largest step between adjacent codes, code 15 less code 0,
       and code 8, on the rising edge
   * - history_ps
     - largest difference of an edge 5, 10 or 20 ns after another from the
       edge from rest (history_5_ps and so on keep the sign)
   * - reset_ps
     - fall of ``in`` to fall of ``out``
   * - line_standing_ua
     - supply current of the line before the edge, at code 8 and the
       nominal current

Performance
-----------

The corner figures and the mismatch figures below are from ``signoff run
signoff/uwb_tx.toml`` of 2026-12-23 on the extracted netlist, and the full
run of 2026-12-24 gives the same figures. The crossings and the supply and
temperature tables come from ``signoff sim signoff/uwb_tx.toml delay
--samples 0`` of 2026-12-23 with ``--at`` (``--corner mos_ss --at temp=-20
--at vdd=1.14``, ``--corner mos_ff --at temp=-20 --at vdd=1.26``, ``--at
vdd=1.14,1.26`` and ``--at temp=-20,27,85``), and the same commands on
2026-12-24 give the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - mos_tt
     - mos_ss
     - mos_ff
     - mos_ss, -20 C, 1.14 V
     - mos_ff, -20 C, 1.26 V
   * - trim step (error)
     - 9 (+0.70 %)
     - 11 (+0.94 %)
     - 7 (-0.17 %)
     - 26 (-0.33 %)
     - 7 (-0.96 %)
   * - code 8 before the trim, ps
     - 296.3
     - 309.8
     - 279.3
     - 391.5
     - 276.9
   * - span, ps
     - 49.0
     - 45.3
     - 50.9
     - 40.2
     - 51.5
   * - largest step, ps
     - 3.96
     - 3.71
     - 4.11
     - 3.29
     - 4.18
   * - least step, ps
     - 2.66
     - 2.45
     - 2.79
     - 2.19
     - 2.83
   * - history, ps
     - 0.27
     - 0.66
     - 0.10
     - 0.00
     - 0.08
   * - reset, ps
     - 129
     - 163
     - 98
     - 181
     - 91
   * - standing current, uA
     - 37.3
     - 35.5
     - 39.4
     - 33.0
     - 40.9

The standing current is near its hand figure: 71 unit fingers at 0.160 uA
give 11.4 uA in the PMOS diode and 22.7 uA in its copy, 34.1 uA in all.
At the slow and cold crossing the span is 40.2 ps, just above the 40 ps of the
row, which holds it at the three corners only.

Over 40 mismatch samples at each corner the least step is 1.08 ps (mos_ff,
sample 24), the least span 43.3 ps (mos_ss) and the largest step 5.46 ps
(mos_ff). The code-8 delay at the nominal current has a sigma of 4.44 ps at
mos_tt (1.5 %), 4.15 ps at mos_ss and 4.68 ps at mos_ff.

With the reference current held, the extracted line's code-8 delay changes
with the supply as follows. It rises at the low supply at every corner, so the
reference that feeds it must be sized together with it to keep the drift row.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.14 V
     - 1.26 V
   * - mos_tt
     - +2.47 %
     - -1.65 %
   * - mos_ss
     - +3.67 %
     - -2.53 %
   * - mos_ff
     - +1.51 %
     - -0.88 %

The schematic changes less (+1.18 % and -0.53 % at mos_tt), because its
unstarved part carries no wiring. The DAC's drain follows the supply through
the PMOS diode, and the 2 um fingers that give the DAC its matching make its
current follow the supply more than 0.5 um fingers did.

With the reference current held, the code-8 delay also falls with temperature,
by about 16 % from -20 C to 85 C, so the reference must fall with temperature
to hold the delay. The history figure grows with temperature but stays within
the row.

.. list-table:: Code-8 delay before the trim, ps, and the history figure at 85 C
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
     - history at 85 C, ps
   * - mos_tt
     - 317.6
     - 296.3
     - 267.1
     - 0.99
   * - mos_ss
     - 371.0
     - 344.5
     - 309.8
     - 0.66
   * - mos_ff
     - 279.3
     - 261.8
     - 234.2
     - 1.28
