Delay line
==========

``delay_line`` delays a logic edge by an amount set by a 4-bit code. Two
current-starved inverters, each followed by a restoring inverter, carry the
signal from ``in`` to ``out``. Their starving devices mirror the current of a
binary DAC of unit sources on ``vbn`` beside an always-on base of twelve
units. A set code bit switches its units off, so the delay rises with the code.
A diode-connected PMOS takes the DAC current and starves the pull-ups, and a
copy of it feeds an NMOS diode that starves the pull-downs, so both edges are
delayed alike. MOS capacitors hold the two starving gates against the kick of
the switching stages.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - logic edge to delay
   * - out
     - output
     - delayed edge, not inverted
   * - c0 .. c3
     - input
     - code, c3 most significant; a higher code gives a longer delay
   * - pd
     - input
     - power-down, active high; cuts the DAC current and turns the starving
       devices off
   * - vbn
     - input
     - bias of the unit sources, from the reference and the wake buffer
   * - vdd, vss
     - supply
     - 1.2 V and ground

Sizes
-----

Sizes come from ``make sizes``, which runs operating points of
``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the three corners and writes
``design/uwb_tx/sizes.toml``. The starving current at code 0 is 0.6 of the
current of the stage's PMOS switch at mos_tt, and the pull-downs carry 1.25
times the pull-up current, which evens the two edges. The unit length is the
shortest of at least 1 um2 of gate for which the drift of the DAC node over one
code moves the current by less than a fifth of a unit. The PMOS diode is the
narrowest that keeps the DAC node at 0.35 V or more at code 0 at every corner.
``tests/test_schematic_sizes.py`` holds the schematic and the bench to that
table.

Layout
------

The layout generator ``design/uwb_tx/delay_line_layout.py`` places the kit's
PCells in two rows of tap-ringed groups that face one routing channel. The
DAC, split over both rows, and both mirrors have their own guard rings. Port
labels lie on the channel's Metal3 wires. The cell measures about
96 um by 25 um.

Performance
-----------

These figures are from the ``delay`` bench on the extracted netlist
(``signoff sim signoff/uwb_tx.toml delay --corner CORNER --samples 0``), with
an ideal reference current of four units into four unit devices and 3 fF on
``out``.

.. list-table::
   :header-rows: 1

   * - Figure
     - mos_tt
     - mos_ss
     - mos_ff
   * - least step between codes, ps
     - 1.65
     - 1.57
     - 1.89
   * - largest step, ps
     - 10.4
     - 9.9
     - 10.0
   * - span, code 0 to 15, rising / falling, ps
     - 72 / 65
     - 66 / 58
     - 73 / 69
   * - delay at code 8, rising / falling, ps
     - 222 / 232
     - 270 / 281
     - 188 / 197

Steps grow with the code, as the current falls: at mos_tt from 1.8 ps at
code 0 to 4.0 ps from code 7 to 8 and 10.4 ps at the top. Over 40 mismatch
samples at each corner the least step is 1.41 ps (mos_ss, sample 25), from a
whole ``signoff run signoff/uwb_tx.toml``. A train of three 100 ps pulses spaced
250 ps does not pass the extracted line at any corner. The schematic passes it
at mos_tt and mos_ff and loses it at mos_ss. ``doc/design_review.rst`` gives
the cause.
