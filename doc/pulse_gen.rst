Pulse generator and fixed delays
================================

Each path of the transmitter carries the rising edge of the ``data`` strobe
into its own ``pulse_gen``, which forms the PMOS lobe and the NMOS lobe of one
mono-cycle from that edge. The second and third paths reach their pulse
generators through the fixed delays T and 2T of ``delay_fixed``. Every line in
both cells is built from the stage of ``delay_line`` and runs on the same
``vbn``, so all of their delays scale together with the bias trim.

Fixed delays
------------

``delay_fixed`` is two edge stages in a chain, fed by an always-on base of 80
unit fingers on ``vbn`` and the delay line's mirrors, with no code. ``t1``
carries the edge T after ``in`` and ``t2`` carries it 2T after ``in``. The
falling edge of ``in`` resets both stages, and ``pd`` cuts the current as in
the delay line. The base is close to the delay line's current at code 8, and
the restoring inverters are lighter than the delay line's to shorten the
stage to T, because a stage on the same current as the reference line tracks
that line over the corners once the trim has set it. A stage on 1.4 times
the current, with the delay line's inverter, came out 5 % slow at mos_ss
after the trim.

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

``DL4`` (a ``delay_line`` on ``c4``) places the PMOS lobe. ``DL5`` (the cell
``delay_lobe`` on ``c5``) takes the edge that ``DL4`` delivers and places the
NMOS lobe D after the PMOS lobe. Because ``DL5`` follows ``DL4`` instead of
running beside it from ``in``, the spread of ``DL4`` moves both lobes of a copy
together and stays out of D and the guard. The PMOS lobe takes ``DL4``'s edge
through ``lobe_replica``, the stage of ``DL5`` with its starve device held on,
so D is the starved part of ``DL5`` alone and scales with the bias trim like
every other delay. ``delay_lobe`` is the edge line with a lighter stage and a
smaller base, so its starved part is about 125 ps at code 8.

Each lobe is formed by a ``lobe_gate`` and a ``width_line`` on ``pgc``. The
gate buffers the edge to ``e``, which drives the width line and a replica of
the width line's stage whose starve device is held on, so the replica's edge
``r`` follows ``e`` by the width line's fixed part. The width line ends in an
inverter that drives the wire back to the gate, so it returns its edge
inverted on ``wb``. The lobe is ``e AND r AND wb``: it rises with ``r`` and
falls with ``wb``, so its width is the width line's starved part and a fixed
offset of the gate. ``e`` in the AND ends the lobe at once when the strobe
falls, before the width line and the replica reset, so the reset leaves no
glitch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - edge from DL1, DL2 or DL3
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
   * - pgc0 .. pgc3
     - input
     - lobe-width code, common to both lobes
   * - pd, vbn, vdd, vss
     - 
     - as for ``delay_fixed``

Layout
------

The lines, the gate and the replica are cells of the library's row
generator, each with a tap ring around every device group and the stage wired
in a block of its own. ``pulse_gen`` places them in two rows that face a
channel of Metal5 tracks, joined to their ports by Metal4 columns
(``cunning.assembly``). The PMOS lobe's width line, gate and replica and
``DL4`` form the lower row. The NMOS lobe's width line, gate and ``DL5`` form
the upper row, turned upside down, so ``DL4``'s edge crosses the channel
straight to ``DL5``. Lines bring their ``in`` and ``out`` ports out at the end
of their stage block, so each width line is mirrored to face its gate. The
guard-ring table ``design/uwb_tx/rings.toml`` lists every group of
``delay_fixed``, ``width_line``, ``delay_lobe``, ``lobe_gate`` and
``lobe_replica``, and ``make rings`` checks them in the built GDS.

Figures
-------

The lobe bench first trims the reference current on a ``delay_line`` at code
8, as the delay bench does, then tunes the first of three copies: it halves
``pgc`` and ``c5`` together, visits the codes around both targets, and picks
the width code whose worse lobe is nearest 100 ps and the ``c5`` code whose D
is nearest 125 ps. A mismatch sample picks from the two codes either side of
each target and skips the corner visits. All three copies then run on those
codes into the OR gates. The figures below are from ``signoff run
signoff/uwb_tx.toml`` of 2026-12-23 on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - mos_tt
     - mos_ss
     - mos_ff
     - Limit
   * - ``width_reach_ps``
     - 3.40
     - no value
     - 11.71
     - 2
   * - ``width_step_ps``
     - 3.95
     - no value
     - 1.71
     - 4
   * - D over ``c5`` (ps)
     - 106.0 to 147.8
     - no value
     - 124.8 to 172.2
     - 125 reached
   * - ``guard_ps``, nominal
     - 21.5
     - no value
     - 13.0
     -

At mos_ss the lobes vanish at low width codes, so the run fails. Over 40
mismatch samples at mos_tt the guard runs from -22.8 to 35.9 ps and the
copies' width error from 10.1 to 47.1 ps, against 15 ps and 10 ps. The fixed
bench (``signoff sim signoff/uwb_tx.toml fixed --samples 0``) gives T of
271.1, 277.1 and 263.4 ps and 2T of 561.9, 587.0 and 537.9 ps at mos_tt,
mos_ss and mos_ff after the trim. Every one of these is open and listed in
``signoff/pending``, and ``doc/design_review.rst`` gives the causes.

With every line at code 8, one copy of ``pulse_gen`` draws 201, 183 and
215 uA and ``delay_fixed`` 41, 39 and 43 uA at mos_tt, mos_ss and mos_ff
(``signoff sim signoff/uwb_tx.toml standing --samples 0``).
