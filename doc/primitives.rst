Primitives
==========

The library's four primitives are commands, ``python -m cunning mirror``,
``pair``, ``idac`` and ``capbank``; the README lists their flags and what each
draws. ``make primitives`` builds the four example cells with the commands
that the Makefile gives for each, and ``signoff/primitives.toml`` signs them off
against the schematics in ``design/primitives/`` with the locked rows of
``signoff/primitives.limits.toml``.

Cells
-----

``mirror_1x4``
   NMOS 1:4 mirror of 2/0.5 um units in the order D B B A B B D (A the
   diode-connected input, B the outputs, D the dummies), in a ptap ring.
   88.3 um².
``pair_w4_f8``
   NMOS pair of eight 4/0.3 um fingers a side, each a device of its own, in
   the order ABBA repeated four times, so both sides share one centroid; in a
   ptap ring. 268.4 um².
``idac_4b``
   4-bit NMOS current DAC: fifteen 1/0.5 um unit sources, each beside its own
   0.5/0.13 um switch, with the units of every bit straddling the
   diode-connected reference unit at the middle of the row, and a dummy at each
   end; in a ptap ring. 403.8 um².
``capbank_4``
   Four 20 x 20 um ``cap_cmim`` in a row, 3 um apart, each with an equal
   TopMetal1 wire up from its top plate and one Metal5 bottom plate under all
   four. 2307.5 um².

Benches
-------

``mirror``
   20 uA into ``in`` (the unit about 0.2 V above threshold at mos_tt), ``out``
   held at the voltage of ``in`` by a follower. ``ratio_pct`` is
   100 (Iout / Iin / 4 - 1), and ``ratio_err_pct`` its magnitude.
``pair``
   200 uA tail, common mode 0.6 vdd, both drains held at 0.75 vdd. The gate
   difference is swept over +-30 mV in 50 uV steps, and ``offset_mv`` is where
   the drain currents cross, A minus B. A loop that nulls the drain difference
   settled on a false point in 32 of 40 samples, so the sweep is used.
``idac``
   10 uA into ``bias``, ``out`` held at half the supply, the 16 codes in turn.
   ``dnl_lsb`` is the largest ``|I(k+1) - I(k) - LSB| / LSB`` over the 15
   steps, with LSB = (I15 - I0) / 15.
``capbank``
   A 1 V AC source at 1 MHz on one top plate at a time, the other plates at AC
   ground. C = Im(I) / (2 pi f), and ``unit_mismatch_pct`` is the largest
   difference of a unit from the mean over the mean.

The post script ``python -m cunning.analysis.primitives`` turns each run's
printed currents, sweep or capacitances into the figures, and fails on a
missing, garbled, truncated or non-finite input (``tests/test_primitive_measure.py``).
Second simulations and hand figures in the same tests: stand-in mirrors of
gain 4.04 and 3.96 give +-1.0000 %, a 2 mV source on one gate gives 2.000 mV of
offset, the sweep agrees with a clamped high-gain loop within 10 nV on
mismatch samples, a stand-in DAC of 10, 20, 40 and 81 uA gives the hand DNL of
0.0927 LSB at the 7 to 8 step, and the schematic bank gives the kit's
1.5 fF/um² and 40 aF/um, 603.2 fF a unit, with the extracted units at that
figure plus their wiring within 0.01 %.

Figures
-------

From ``signoff run signoff/primitives.toml`` on 2026-12-23 (SIGNOFF PASS),
on the extracted cells:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - mos_tt
     - mos_ss
     - mos_ff
   * - ``mirror_ratio`` (``mirror.ratio_err_pct``)
     - at most 1 %
     - 0.0000
     - 0.0000
     - 0.0001
   * - ``idac_dnl`` (``idac.dnl_lsb``)
     - at most 0.1 LSB
     - 0.0000
     - 0.0000
     - 0.0000
   * - ``capbank_match`` (``capbank.unit_mismatch_pct``)
     - at most 0.5 %
     - 0.0291
     - 0.0265
     - 0.0323

With no mismatch the units are identical and the extraction has no wire
resistance, so the mirror and DAC rows measure only what the wiring adds, and
it is near nothing. The capacitor bank's units differ by their wiring: the two
end units see one neighbour and the middle two see two, 607.84 fF against
608.20 fF at mos_tt. Magic's wiring capacitances stay at their typical values at
every corner; only the MIM itself follows the cap corner (608.0, 668.2 and
547.9 fF a unit at mos_tt, mos_ss and mos_ff).

Stretch rows, 40 mismatch samples at mos_tt, same run:

- ``mirror_sigma``: sigma of ``ratio_pct`` 5.00 %, limit 2 %, **not met**.
  The 2/0.5 um units of the ``mirror_1x4`` command are 1 um² each. At
  100 uA instead of 20 uA a one-off bench run, whose folder was not kept,
  still gave 2.53 %, so the row needs larger units, not only a higher bias.
- ``pair_offset_sigma``: sigma of ``offset_mv`` 1.97 mV, limit 3 mV, met.
- ``idac_dnl_mc``: worst DNL 0.621 LSB (sample 9, the 7 to 8 step), limit
  0.5 LSB, **not met** in one sample of 40; the mean is 0.19 LSB. The step from
  seven units to eight carries the mismatch of fifteen 0.5 um² units.

Both misses stand in ``signoff/pending`` as ``missed:row:mirror_sigma`` and
``missed:row:idac_dnl_mc``.
