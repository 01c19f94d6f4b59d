Pulse generator and fixed delays
================================

Each path of the transmitter carries the rising edge of the ``data`` strobe
into its own ``pulse_gen``, which forms the PMOS lobe and the NMOS lobe of one
mono-cycle from that edge. The second and third paths reach their pulse
generators through the fixed delays T and 2T of ``delay_fixed``. Every line in
both cells is built from the stage of ``delay_line`` and runs on the same
``vbn``, so all of their delays scale together with the bias trim. ``data``
must be low while ``pd`` is high, so that the ``in`` of every ``pulse_gen`` is
low in power-down (see its port table).

Fixed delays
------------

``delay_fixed`` is two edge stages of the delay line's kind in a chain, fed
by an always-on base of 68 unit fingers on ``vbn`` and the delay line's
mirrors, with no code. ``t1`` carries the edge T after ``in`` and ``t2``
carries it 2T after ``in``. The falling edge of ``in`` resets both stages,
and ``pd`` cuts the current as in the delay line. Both stages use the delay
line's restoring inverter. The first stage has 4 starve fingers and the
second 5, because the second stage's node carries more wire and its switch
turns on with the slow edge of ``t1``. A gate capacitor on ``vn`` keeps the
first stage's edge from moving the second stage's current.

After the trim, T and 2T must lie where the codes of DL2 and DL3 still reach
245 ps and 490 ps beside DL1 at code 8, with one code to spare at each end.
The fixed bench sweeps the reference line's codes on the trimmed current
and prints that room as ``reach_margin_ps`` (row ``fixed_reach``, at least
0 ps), with the codes that bring each spacing nearest its target.

The room and the codes in the table are those of the fixed bench, which
drives ``delay_fixed`` and the reference line from ideal edges and leaves out
the path gates of ``tx_paths``. In the transmitter the second and third path
gates, driven by the slow edges of ``t1`` and ``t2``, add more delay than the
first, so with DL1 at 8 DL2 does not reach 245 ps with a code to spare at
mos_tt, mos_ss and mos_ff.

.. list-table:: Fixed delays after the trim (``signoff sim signoff/uwb_tx.toml fixed --samples 0`` of 2026-12-24; crossings with ``--at``)
   :header-rows: 1

   * - Condition
     - T (ps)
     - 2T (ps)
     - Room (ps)
     - DL2 and DL3 codes, DL1 at 8
     - DL1, DL2 and DL3 codes, DL1 free
   * - mos_tt
     - 246.4
     - 489.1
     - 19.5
     - 8, 8
     - 8, 8, 8
   * - mos_ss
     - 241.3
     - 497.9
     - 11.2
     - 9, 5
     - 8, 9, 5
   * - mos_ff
     - 247.4
     - 478.7
     - 11.0
     - 7, 11
     - 8, 7, 11
   * - mos_ff, -20 C, 1.26 V
     - 243.9
     - 467.8
     - 0.4
     - 8, 14
     - 8, 8, 14
   * - mos_ss, -20 C, 1.14 V
     - 265.1
     - 546.1
     - -39.1
     - 0, 0 (36.9 ps short)
     - 14, 7, 1 (21.4 ps short)

At the slow and cold crossing the trim raises the current by 37 %, and the
fixed stages, less starved than the delay line, slow by 7 to 16 % against
it, so 2T is out of reach there. ``doc/design_review.rst`` (R30, R31) gives
what was tried.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - strobe whose rising edge is delayed
   * - t1, t2
     - output
     - the edge after T and after 2T
   * - pd
     - input
     - power-down, active high
   * - vbn
     - input
     - delay-line bias
   * - vdd, vss
     - supply
     - 1.2 V and ground

Pulse generator
---------------

``DL4`` (a ``delay_line`` on ``c4``) places the PMOS lobe. ``edge_buffer``,
two inverters, sharpens ``DL4``'s edge into ``e4``, which starts the PMOS
lobe's ``lobe_gate`` and ``DL5`` (the cell ``delay_lobe`` on ``c5``). ``DL5``
places the NMOS lobe D after the PMOS lobe, and a second ``lobe_gate`` forms
the NMOS lobe from its edge. Because ``DL5`` follows ``DL4`` instead of
running beside it from ``in``, the spread of ``DL4`` moves both lobes of a
copy together and stays out of D and the guard. ``lobe_bias`` derives the
bias of ``DL5`` from ``vbn``, so D scales with the bias trim.

Each delay inside the cell crosses its threshold on the linear part of a ramp
from a source in saturation, and one restoring inverter follows the ramp.

* ``lobe_gate`` buffers the edge into ``e``. One unstarved inverter, its NMOS
  6.5/0.5 um in four fingers, discharges ``na`` into a base capacitor and the
  switched MOS capacitors of ``pgc``: bit k has 2^k units of 1.4/0.3 um on a
  node of its own, and a code inverter grounds that node when the bit is set
  and holds it at the supply when it is clear, so no capacitor floats. The
  lobe is the NAND of ``e`` and ``na`` through an output inverter: it rises
  with ``e`` and falls once ``na`` crosses the NAND, so its width grows
  linearly with the code. The code is 5 bits, because the unstarved gate
  does not follow the trim and 16 codes could not cover its spread over the
  corners in steps of 4 ps (R32).
* ``delay_lobe`` holds its ramp node ``y`` at the supply while ``in`` is
  low. Once ``in`` rises, a current DAC on ``vn`` under a cascode on
  ``vcas`` discharges ``y`` from the supply with no charge step, and a clamp
  on ``vc`` takes the current once ``y`` is low, so the source never leaves
  saturation. A set bit of ``c5`` switches off 2^k unit sources of 2/1 um
  beside a base of 40, so D rises with the code. The sense inverter's
  output is the NMOS lobe's edge.
* ``lobe_bias`` mirrors 64 unit fingers on ``vbn`` into the source diode
  ``vn``, the clamp diode ``vc`` above it and the cascode diode ``vcas``, and
  ``pd`` pulls all three to ground.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - edge from DL1, DL2 or DL3; must be low while ``pd`` is high, because
       with it high the ramp node of ``DL5`` floats and the cell draws
       current far over the ``pd_current`` row
   * - lp
     - output
     - PMOS lobe, high while the output PMOS is to conduct
   * - ln
     - output
     - NMOS lobe, high while the output NMOS is to conduct
   * - c4_0 .. c4_3
     - input
     - code of DL4
   * - c5_0 .. c5_3
     - input
     - code of DL5, which sets D
   * - pgc0 .. pgc4
     - input
     - 5-bit lobe-width code, common to both lobes
   * - pd, vbn, vdd, vss
     - 
     - as for ``delay_fixed``

Stage choice
------------

``design/uwb_tx/lobe_study.py`` compares the candidates on the schematic,
with the trim applied at each condition; ``doc/lobe_study_runs.rst`` holds
every table, from ``.venv/bin/python design/uwb_tx/lobe_study.py --jobs 7``
of 2026-12-24. W1 is the lean starved stage (a 14/1 um starve device on a
mirror of ratio 7, a 4-bit current code, the restoring inverter into the
gate), W2 the unstarved inverter into switched capacitors (``lobe_gate``),
D1 the ``delay_line`` stage with a PMOS copy of gain 5, and D2 the clamped
cascoded ramp (``delay_lobe`` on ``lobe_bias``).

.. list-table:: Study on the schematic (doc/lobe_study_runs.rst)
   :header-rows: 1

   * - Figure
     - W1
     - W2
     - D1
     - D2
   * - nearest to the target at mos_tt, mos_ss, mos_ff (ps from it)
     - 0.0, +12.9, -2.1
     - -1.1, -0.4, -0.3
     - +49.5, +77.5, +31.4
     - -32.1, -26.6, -33.8
   * - the same at the slow and the fast crossing (ps)
     - +16.8, -8.2
     - -1.0, -3.9
     - +89.1, +25.1
     - -22.1, -35.1
   * - larger step beside that code, worst condition (ps)
     - 1.64
     - 3.31
     - 1.17
     - 1.90
   * - sigma over 120 copies, 40 samples at mos_tt (ps)
     - 2.00
     - 1.56
     - 3.39
     - 2.62
   * - largest difference of two copies (ps)
     - 7.27
     - 5.26
     - 12.54
     - 10.53
   * - standing current at code 8 (uA)
     - 18.3
     - 0.01
     - 73.5
     - 362 with ``lobe_bias``
   * - change on a strobe 5 ns after another, mos_tt (ps)
     - +0.03
     - -0.02
     - -0.01
     - -2.50
   * - change from -20 C to 85 C at a held code (ps)
     - -3.9
     - +31.8
     - -9.5
     - -12.8

W2 was chosen for the width: it has the least spread, and it is the only
candidate whose code covers the corners, because W1's 16 codes span only 14
to 16 ps while its lobe moves by 13 ps at mos_ss and 8 ps at the fast
crossing. W2's price is its temperature drift at a held code, about 30 % of
the lobe from -20 C to 85 C, against -3.9 ps for W1; the ``held`` rows, which
hold the codes while the temperature moves, are not built yet, and this
drift is listed in ``doc/design_review.rst`` (P9).

D2 was chosen for D: its sigma is lower than D1's, its code switches unit
sources of a saturated DAC, it tracks the trim within 11 % at every
condition (D1 is 23 % long at the slow and cold crossing), and D1's stage at
gain 5 is far too slow at every code. Neither reaches 122.5 ps on the
schematic. D2's ramp node carries most of its capacitance in wiring, which
the schematic leaves out: on the extracted cell D is 122.2 ps at code 10 at
mos_tt, against about 90 ps at code 15 on the schematic, so the schematic
study compares the stages but does not size the extracted cell (P12 in
``doc/design_review.rst``). D2 draws 362 uA at rest (one ``lobe_bias`` per
copy), and a strobe 5 ns after another comes 2.5 ps early, against 0.03 ps
or less for the others (P11).

Layout
------

The lines, the gates, the buffer and the bias are cells of the library's row
generator, each with a tap ring around every device group and the stage
wired in a block of its own. ``pulse_gen`` places them in two rows that face
a channel of Metal5 tracks, joined to their ports by Metal4 columns
(``cunning.assembly``). The PMOS lobe's gate, the edge buffer and ``DL4`` form
the lower row; the NMOS lobe's gate, ``DL5`` and ``lobe_bias`` the upper row,
turned upside down, so the buffered edge crosses the channel straight to
``DL5``. The cell is 388.75 by 38.18 um. The guard-ring table
``design/uwb_tx/rings.toml`` lists every group of ``delay_fixed``,
``lobe_gate``, ``edge_buffer``, ``delay_lobe`` and ``lobe_bias``, and ``make
rings`` checks them in the built GDS.

Figures
-------

The ``lobe`` bench first trims the reference current on a ``delay_line`` at
code 8, as the delay bench does, then tunes one copy into the top's combiners
and drivers: it halves ``pgc`` and ``c5`` together, visits the codes around
both targets, and picks the width code whose worse lobe is nearest 98 ps
(0.4 T at T = 245 ps) and the ``c5`` code whose D is nearest 122.5 ps (T/2).
``width_reach_ps`` is the distance from 100 ps to the nearest width over every
visited code. It also prints the widths of the PMOS and NMOS lobes at the
output devices' gates at the picked codes and their difference
(``lobe_balance_ps``). The ``lobe_copies`` bench runs three copies T = 245 ps
apart at mos_tt on the mos_tt codes, each lobe into one combiner input
inverter, one short transient for each of 40 mismatch samples.

The corners are from ``signoff sim signoff/uwb_tx.toml lobe lobe_copies`` of
2026-12-24, and the full ``signoff run signoff/uwb_tx.toml`` of the same day
gives the same figures. The crossings are from ``signoff sim
signoff/uwb_tx.toml lobe --samples 0`` with ``--corner mos_ss --at temp=-20
--at vdd=1.14`` and ``--corner mos_ff --at temp=-20 --at vdd=1.26`` of
2026-12-24. All of them run on the extracted cell. At the slow and cold
crossing the bench's own measure stops at the gates (below), so its figures
there are
taken from the visits in its log and, for the history, from
``cunning.analysis.lobe.history_figure`` on its history wave.

.. list-table::
   :header-rows: 1

   * - Figure
     - mos_tt
     - mos_ss
     - mos_ff
     - mos_ss, -20 C, 1.14 V
     - mos_ff, -20 C, 1.26 V
     - Limit
   * - trim rung (error at code 8)
     - 9 (+0.71 %)
     - 11 (+0.95 %)
     - 7 (-0.15 %)
     - 26
     - 7 (-0.94 %)
     -
   * - code nearest 100 ps, ``width_reach_ps``
     - 11, 0.23
     - 0, 0.57
     - 25, 0.48
     - 17, 1.94
     - 28, 0.26
     - 2
   * - ``width_step_ps``
     - 2.70
     - 4.11
     - 1.74
     - 4.05
     - 1.63
     - 4
   * - picked ``pgc``, ``c5``
     - 10, 10
     - 0, 7
     - 24, 12
     - 16, 5
     - 27, 13
     -
   * - D at the picked codes (ps)
     - 122.2
     - 123.4
     - 123.5
     - 121.6
     - 123.2
     -
   * - lobe widths at the gates, P and N (ps)
     - 106.1, 107.4
     - 91.6, 93.5
     - 109.0, 110.1
     - no lobe at the gates
     - 108.5, 109.5
     -
   * - ``lobe_balance_ps``
     - 1.27
     - 1.94
     - 1.09
     - no value
     - 0.92
     - 5, no row
   * - ``history_ps``
     - 3.12
     - 3.56
     - 2.84
     - 2.33
     - 2.74
     -

``lobe_step`` misses at mos_ss by 0.11 ps and at the slow and cold crossing
by 0.05 ps: the steps follow the delay of the unstarved ramp inverter, which
the trim does not move, so they grow from about 1.7 ps at mos_ff to about
4 ps at mos_ss, while 32 codes must still reach 100 ps at the fast and cold
crossing (code 28 of 31). Units of 1.3 um instead of 1.4 um left the step at
4.05 ps at mos_ss and moved the fast and cold crossing to code 31, the end of
the range, so the 1.4 um units stay. That trial's run folder was not kept, so
its figures are not tied to a dated run.

At the slow and cold crossing the top's combiner and drivers lose the lobe:
the lobe reaches only 1.03 V of 1.14 V at the combiner's input, and the
NAND3's output stops at 0.79 V, so neither gate moves and the bench gives no
balance there (P10). The combiner's stacked NMOS are 4.5 um instead of 6 um:
with 6 um (and the 1.5/0.5 um clamp diode below) the PMOS lobe at the gates
came out 48 ps and the NMOS lobe 61 ps at mos_ss (balance 12.9 ps, ``signoff
sim signoff/uwb_tx.toml lobe --samples 0`` of 2026-12-23), because each later
stage delays a lobe's leading edge more than its trailing edge. The narrower
stack delays the trailing edge at the OR and brings the balance under 2 ps at
every corner (P8). Other sizes of the input inverters, the NAND3 and the drivers, and
PMOS ratios of 3 and 4, were run on the same extracted lobes in a sweep
outside the project's benches, not committed, and none formed a lobe at the
gates at that crossing.

``lobe_bias``'s clamp diode is 6/0.5 um. With 1.5/0.5 um, ``vc`` sat 0.09 V
under the supply at the slow and cold crossing, the PMOS copy that feeds it
left saturation, and D came out 182 ps at ``c5`` = 0 there (a crossing run
whose folder was not kept) and 140 ps at mos_ss (the lobe run of 2026-12-23
above); now D is within 1.5 ps of 122.5 ps at every corner and crossing. The
lower ``vc`` lets the ramp node fall further after the edge, and the history
figure grew by about 1 ps (P11).

Over 40 mismatch samples at mos_tt (seeds 1 to 40, ``signoff sim
signoff/uwb_tx.toml lobe lobe_copies`` of 2026-12-24, codes 10 and 10) the
guard runs from 14.87 to 23.99 ps (one sample under 15 ps) and the copies'
width error from 0.94 to 7.51 ps, against 15 ps and 10 ps. With mismatch on
one group at a time (``.venv/bin/python design/uwb_tx/lobe_spread.py`` with
12 seeds on sample 1 of a ``lobe_copies`` run whose folder was not kept, so
these figures are not tied to a dated run), D carries the spread. 1.5 ps of
its sigma comes from ``DL5`` (1.3 ps of it the sense inverter), 1.4 to
1.8 ps from ``lobe_bias`` (nearly all of it the source diode of 4 fingers against the
DAC's 40 to 55), and 1.3 to 1.4 ps from each lobe gate's edge path; each
lobe's width has a sigma of 1.3 to 1.4 ps from its own gate. A larger source
diode and sense inverter are the next step for ``lobe_guard``; each costs
standing current or slows the ramp.

Every row that misses is listed in ``signoff/pending``, and
``doc/design_review.rst`` gives the causes.

With every line at code 8, one copy of ``pulse_gen`` draws 402, 399 and
406 uA and ``delay_fixed`` 36, 34 and 38 uA at mos_tt, mos_ss and mos_ff
(``signoff sim signoff/uwb_tx.toml standing --samples 0`` of 2026-12-24).
About 350 uA of a copy is ``DL5``'s ramp source and ``lobe_bias``, which
``pd`` cuts between bursts.
