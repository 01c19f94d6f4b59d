Design review
=============

A design review of the architecture came before any design work, and later
readings of it and stand-in simulations added more cases. These tables keep
each failing case in the project's terms, how serious it is, what the design
does about it, and the test or run that covers it. A row whose part is not
built yet says so, and the part is listed in ``signoff/pending``. The
delay-line figures come from ``signoff run signoff/uwb_tx.toml`` of
2026-12-23 on the extracted line, which the full run of 2026-12-24 repeats,
and the crossings from ``signoff sim signoff/uwb_tx.toml delay --samples 0``
with ``--at`` of 2026-12-23.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A three-cycle train with ``x`` resting low puts the 0.96 to 1.61 GHz
       lines only 15 to 21 dB under the peak, so the mask is missed by
       14 to 24 dB at a swing of 60 mV peak to peak.
     - high
     - The spectrum sets the amplitude. A pulse-shaping study compares a
       series-resonant current drive with a voltage drive resting at VDD/2.
     - The pulse-shaping study (``doc/pulse_shaping.rst``). The case is
       real: with ``x`` floating between the lobes the PSD margin is -18.3 to
       -21.5 dB at the simulated swing, and with ``x`` held at VDD/2 by the
       divider and a 1 pF shunt it is -2.6 to -9.0 dB (-2.6 to -4.9 dB at
       8 nH). ``psd_margin`` waits for the tx bench.
   * - R2
     - Read from the line spectrum, every band edge snaps to a 200 MHz line,
       and a true edge at 3.02 GHz passes as 3.20 GHz.
     - high
     - The band comes from the energy spectral density of one settled pulse,
       zero-padded to 1 MHz.
     - ``tests/test_spectrum.py``: a Gaussian burst with a true lower edge of
       3.02 GHz is measured within 3 MHz and fails, one at 3.12 GHz passes,
       and the lines-only reading of the 3.02 GHz case is shown to give
       3.2 GHz.
   * - R3
     - Lobes of T/2 let the NMOS of one mono-cycle overlap the PMOS of the
       next.
     - high
     - w = 0.4 T, D = T/2, and ``overlap_ps`` is measured on the whole train;
       tuning rejects a code where it is not zero.
     - ``overlap_ps`` is measured on the output devices' currents over the
       whole burst (``cunning.analysis.spectrum``, tested on ideal pulses).
       The pulse-shaping study's figures (0 ps at mos_tt and mos_ff) predate
       the rebuilt ``pulse_gen``. ``tx_core`` on the lobe bench's codes
       conducts both output devices together at mos_tt, mos_ss and mos_ff,
       because ``driver_p`` has one inverter more than ``driver_n``
       (``held_overlap`` in ``signoff/pending``). The tuning that rejects
       such codes is not built yet (``unbuilt:study:tuning``).
   * - R4
     - One 4-bit line cannot span the long delays in small steps, the step
       grows as 1/I, and a long starved stage swallows a 100 ps pulse.
     - high
     - The lines carry only the rising edge (R19). Code bits switch unit
       sources off, so delay rises with code, and a base of 64 unit fingers
       keeps the top step small; the trim takes up the common spread.
     - ``delay_monotonic``, ``delay_monotonic_mc``, ``delay_span`` and
       ``delay_step`` are met: least step 2.45 ps at the corners and 1.08 ps
       over 120 mismatch samples, span at least 45.3 ps, largest step at most
       4.11 ps.
   * - R5
     - One code set cannot serve three corners, so the wake pulse is out of
       band at two of them.
     - high
     - Each corner's codes are committed and read by the wake and jitter
       benches.
     - Not covered yet: comes with tuning (``codes_current``).
   * - R6
     - A 1 % error on ``vbn`` moves every delay by more than one code step.
     - medium
     - The wake buffer settles to 1 mV in 35 ns and tuning runs with it on
       ``vbn``.
     - Not covered yet: comes with the buffer bench and the wake row.
   * - R7
     - A bench that crashes on a planted fault is an error, not a catch.
     - high
     - Command benches print ``nan`` with a reason; the delay measure does
       the same for a code whose output never rises, and for every code
       figure when no trim step comes within 3 %, and fails only on a
       missing or garbled log or waveform file.
     - ``tests/test_delay_measure.py`` (stuck and inverted outputs, the trim
       beyond either end of the ladder, missing and garbled files); the fault
       rows come with their faults.
   * - R8
     - A finger under 0.3 um that is no multiple of 10 nm gets no contacts,
       the traceback lands in the GDS stream, and make keeps an empty file.
     - medium
     - The command line refuses, with one line and exit code 2 before any PCell
       is called, a value off the 5 nm grid, a finger under the kit minimum, a
       finger under 0.3 um that is no multiple of 10 nm, an unknown pattern or
       ring, a ratio that the pattern cannot hold and a count or bit width out
       of range. KLayout draws into a temporary folder with its printing on
       standard error, every transistor is checked for a contact column on each
       source and drain strip and every MIM for its vias, and the GDS is copied
       out only after all of that; otherwise the command exits 1 and leaves no
       file. The Makefile has ``.DELETE_ON_ERROR``.
     - ``tests/test_cli.py``: one case for each bad input, each with ``-o``
       and with the GDS on standard output, the values at each limit drawn, a
       patched copy whose PCell call fails, and a patched copy without the size
       check, whose 0.155 um finger the contact check stops.
   * - R9
     - On 2 cores the faults and benches leave no time for the rest of CI.
     - medium
     - A core-minute budget, ``minutes`` on every bench, long solver steps
       between edges, and a timed CI log.
     - ``.ci/run`` prints each step's time. One ``delay`` run takes 3.6 to
       3.7 s of one core at mos_ss (five reruns of the deck that ``signoff
       sim`` left). Its step limits of 8 ps for the codes and 50 ps for the
       history moved every figure by at most 0.09 ps against limits of 2 and
       20 ps.
   * - R10
     - The kit's bond-pad model is empty, so no bench sees the pad
       capacitance.
     - low
     - The testbench adds the pad capacitance beside L_bw.
     - The study's testbench adds 50 fF at ``out``, and
       ``doc/pulse_shaping.rst`` states it with L_bw. The tx bench will
       carry the same.
   * - R11
     - Three ideal doublets through 2.2 nH span 3.02 to 4.89 GHz, wider than
       the window.
     - high
     - The study sizes the network for a loaded Q of about 2.5 or more.
     - The study compares 8 nH (Q near 4) with 5 nH (Q near 2.5) at the
       three corners. With voltage drive 8 nH gives 4.1 to 4.2 dB more margin
       at every corner, and with current drive the two are within 0.1 dB.
       Band rows not met yet (see P5 to P7).

Stand-in runs and the edge line
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R12
     - The first line had two starved stages whose nets crossed the shared
       channel, 4 to 6 fF each. Three 100 ps pulses left it as no pulse at
       any corner after extraction.
     - high
     - The line carries only the rising edge (R19), and the stage is wired in
       a block of its own: its PMOS and NMOS devices face each other across a
       Metal1 channel, and no Metal3 track runs over it. The worst stage net
       fell from 5.42 fF (``x2``) to 3.56 fF (``y0``).
     - ``delay_span`` and ``delay_step`` rows; ``signoff extract``. The
       train rows come with the top (``train_width``, ``train_width_crossing``
       pending).
   * - R18
     - A lightly starved line moved 7 to 9 % over the supply range, and a
       reference flat in current did not save it.
     - high
     - The sizing picks the candidate whose code-8 delay moves least with the
       supply. On the schematic that is +1.18 % at 1.14 V and -0.53 % at
       1.26 V at mos_tt, but the extracted line moves +2.47 % and -1.65 %, and
       +3.67 % and -2.53 % at mos_ss, because the DAC's drain follows the
       supply and the wiring slows the unstarved part. Still open: with
       ``bias_ref`` the drift row is not met (B1).
     - ``delay_drift`` (pending, with the figure); ``sizes.toml`` comments.
   * - R19
     - No starved line both keeps a 100 ps pulse and starves far enough for
       the trim.
     - high
     - The edge line carries only the rising edge of the 2.5 ns strobe. With
       the trim applied it spans 45.3 to 50.9 ps with a largest step of 3.71
       to 4.11 ps at the three corners, and the trim comes within 0.94 %.
       At mos_ss, -20 C and 1.14 V the line is 1.32 times slower than at
       mos_tt before the trim; step 26 (scale 1.51) brings it within 0.33 %,
       with a span of 40.2 ps and a largest step of 3.29 ps. At mos_ff,
       -20 C and 1.26 V step 7 brings it within 0.96 %, with a span of
       51.5 ps and a largest step of 4.18 ps. The span at the slow and cold
       crossing has little room; the row holds it at the three corners only.
     - ``delay_span``, ``delay_step``; the two crossing runs outside CI.
   * - R20
     - A node that recharged only below threshold made an edge 5 to 20 ns
       after another come 7 to 14 ps early.
     - high
     - The switch sits above the starve device, so the node between them is
       pulled to ground between strobes, and the stage node is reset high.
       A first sizing still moved an edge 5 ns after another by 2.1 ps: the
       reset kicked ``vn`` down by 24 mV and it had not recovered. A diode of
       four fingers and a PMOS copy of twice the diode's size recover it in
       time. The history figure is 0.10 to 0.66 ps at the corners, 0.00 ps at
       mos_ss, -20 C, 1.14 V and 0.08 ps at mos_ff, -20 C, 1.26 V, at most
       0.77 ps over 120 mismatch samples, and at most 1.28 ps at 85 C (mos_ff).
     - ``delay_history``; ``tests/test_delay_measure.py`` checks the figure
       against separate runs from rest and 5 ns after an edge, and against an
       RC whose edges are worked from its exponentials.

Pulse generator and fixed delays
--------------------------------

These cases come from building ``pulse_gen`` and ``delay_fixed`` out of the
edge line and from rebuilding ``pulse_gen`` on ramps. Unless a row says
otherwise, the figures of the rebuilt cell are from ``signoff sim
signoff/uwb_tx.toml lobe lobe_copies`` at the three corners and over the 40
mismatch samples, the same bench with ``--samples 0 --corner mos_ss --at
temp=-20 --at vdd=1.14`` and ``--corner mos_ff --at temp=-20 --at
vdd=1.26`` for the crossings, and ``signoff sim signoff/uwb_tx.toml standing
--samples 0``, all of 2026-12-24 on the extracted cells. The full ``signoff
run signoff/uwb_tx.toml`` of 2026-12-24 gives the same corner and mismatch
figures. The stage study is ``.venv/bin/python design/uwb_tx/lobe_study.py
--jobs 7`` of 2026-12-24 (``doc/lobe_study_runs.rst``). The spread by device
group is ``.venv/bin/python design/uwb_tx/lobe_spread.py`` with 12 seeds on
sample 1 of a ``lobe_copies`` run of the rebuilt cell, whose folder was not
kept, so those figures are not tied to a dated run. ``doc/pulse_gen.rst`` has
the tables.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R21
     - The OR gate ate part of the lobes and grew the width step.
     - medium
     - The lobe bench loads each copy with the top's combiner (an inverter
       into a NAND3) and the combiner with the top's drivers, and the width is
       taken at the combiner's input (P5). The bench also prints the widths at
       the output devices' gates and their difference (P8).
     - ``lobe_step``: 2.70, 4.11 and 1.74 ps at mos_tt, mos_ss and mos_ff,
       1.63 ps at the fast and cold crossing; ``lobe_step`` stays pending
       for mos_ss (P3).
   * - R22
     - A copy's guard and width spread with its lines' mismatch, and the
       tuning sets the codes on the first copy alone.
     - high
     - DL5 takes the buffered edge of DL4, so DL4's spread moves both lobes
       of a copy together. The starved stages gave way to ramps (R28): over
       40 samples the copies' width error now runs from 0.94 to 7.51 ps
       (at most 10) and the guard from 14.87 to 23.99 ps, one sample under
       15 ps. D carries the guard's spread: by device group, 1.5 ps of D's
       sigma comes from DL5 (1.3 ps of it its sense inverter), 1.4 to 1.8 ps
       from ``lobe_bias``, nearly all of it its source diode of 4 fingers, and 1.3 to 1.4 ps from
       each lobe gate's edge path. Not tried yet: a larger source diode and
       sense inverter, each paid in standing current or ramp speed.
     - ``lobe_match`` (met); ``lobe_guard`` (pending, with the figure)
   * - R24
     - Standing current of every line costs energy on every pulse.
     - medium
     - A copy of ``pulse_gen`` draws 402, 399 and 406 uA and
       ``delay_fixed`` 36, 34 and 38 uA at mos_tt, mos_ss and mos_ff with the
       lines at code 8. About 350 uA of a copy is DL5's ramp source and
       ``lobe_bias``, which ``pd`` cuts between bursts, so three copies, the
       fixed delays and DL1 to DL3 draw about 1.36 mA of the 1.5 mA budget (DL1 to DL3 about 116 uA, as in
       the earlier estimate of 0.76 mA for the first cells)
       while a burst runs.
     - Hand figure here; the ``energy`` row comes with the top.
   * - R28
     - Over 40 samples the first ``pulse_gen`` gave a guard of -29 to 35 ps
       and copies' width errors of 10 to 52 ps (CI run of 2026-12-23), and
       its lobes vanished at mos_ss: the starved stage node fell to about
       0.5 V by charge sharing, and the restoring inverter crossed on the
       slow tail after it.
     - high
     - Every delay inside the cell is now a ramp from a saturated source
       read by one restoring inverter. The width is an unstarved inverter
       discharging switched MOS capacitors (W2 in the study), whose unused
       capacitors are held at the supply; its 5-bit code covers the corners.
       D is a clamped, cascoded ramp on a current DAC (D2). In the study W2
       had a width sigma of 1.56 ps against 2.00 ps for the lean starved
       stage (W1), whose 16 codes span 14 to 16 ps and missed 100 ps by
       12.9 ps at mos_ss. On the extracted cell the worst pair of copies is
       7.51 ps and the lobes form at every corner.
     - ``lobe_reach`` (met at the corners), ``lobe_step``, ``lobe_guard``,
       ``lobe_match``
   * - R29
     - With T near 255 ps the band's lower edge sat 5 MHz inside the window.
     - medium
     - The lobe bench picks the width nearest 0.4 T = 98 ps and D nearest
       T/2 = 122.5 ps at T = 245 ps, and ``lobe_copies`` fires the copies
       245 ps apart. The tuning that centres the band is not built.
     - ``lobe_guard``; tuning and ``quint_band_*`` (pending)
   * - R30
     - After the trim the first ``delay_fixed`` gave T of 271, 277 and
       263 ps and 2T of 562, 587 and 538 ps at mos_tt, mos_ss and mos_ff,
       past the 24 ps that DL2 and DL3 correct, and no row read the fixed
       bench.
     - medium
     - ``delay_fixed`` was rebuilt (R31) and the fixed bench sweeps the
       reference line's 16 codes on the trimmed current, so
       ``cunning.analysis.fixed`` prints ``t_ps``, ``t2_ps`` and
       ``reach_margin_ps``, judged by ``fixed_reach``. In ``signoff sim
       signoff/uwb_tx.toml fixed --samples 0`` of 2026-12-24, T is 246.4,
       241.3 and 247.4 ps and 2T 489.1, 497.9 and 478.7 ps at mos_tt,
       mos_ss and mos_ff, with 19.5, 11.2 and 11.0 ps of room. At mos_ff,
       -20 C, 1.26 V (same bench with ``--at``) T is 243.9 ps and 2T
       467.8 ps, 0.4 ps of room. At mos_ss, -20 C, 1.14 V T is 265.1 ps and
       2T 546.1 ps, 39.1 ps past the reach, which no code can take up
       (36.9 ps left with DL1 at code 8, 21.4 ps with DL1 moved to 14).
     - ``fixed_reach`` at the three corners; the crossings run outside CI
       and the slow and cold one stays listed under ``unbuilt:study:crossings``
   * - R31
     - The fixed stages do not track the reference line as the trim moves
       the current, and the second stage tracks worse than the first.
     - high
     - Fixed-bench runs of the extracted cell found three causes. The first
       stage's edge kicks ``vn`` through the starve device, which sped the
       second stage, so a gate capacitor of 120 square microns now holds
       ``vn``. The second stage starts on the slow edge of the first stage's
       restoring inverter, so its switch shares charge late, and at
       mos_ss it ran 6 % longer than at mos_tt while the first stage moved
       by 2 %. Its node also carries 2.8 fF more wire than the first stage's,
       so it has 5 starve fingers against the first stage's 4, on a base of
       68 units and the delay line's restoring inverter. A stage shortened
       to 245 ps by more current or a smaller inverter than the delay
       line's is less starved than the line, so the slow and cold crossing,
       where the trim raises the current by 37 %, slows it 7 to 16 %
       against the line (schematic sweeps of stand-in variants outside the
       committed benches gave the same trend). Output inverters that
       sharpen ``t1`` made it worse, because they switch on the slow edge.
     - ``fixed_reach``; slow and cold crossing listed
   * - R32
     - A 5-bit width code that switches currents steps as 1/I and cannot
       cover plus or minus 25 % in 4 ps steps.
     - high
     - ``pgc`` switches capacitors on a ramp of fixed current, so its steps
       are even: 2.70 ps at mos_tt over 32 codes, and every code is swept.
       ``pgc`` is 5 bits in the port table and the README.
     - ``lobe_reach``, ``lobe_step``
   * - R33
     - With w and D held at 100 and 125 ps and T at 240 ps, the gap between
       copies shrinks to 15 ps, and no row judged it.
     - high
     - ``lobe.guard_ps`` (now ``lobe_copies.guard_ps``) is the least of the
       gap inside each copy and the gap from each copy's NMOS lobe to the
       next copy's PMOS lobe at T = 245 ps, with each copy's own widths and
       D. Over 40 samples the gap inside runs from 14.87 ps and the gap
       between from 16.48 ps.
     - ``lobe_guard`` (pending); ``tests/test_lobe_measure.py`` holds the
       gap between copies just past 15 ps on both sides.
   * - R34
     - The lobe bench took 72 core-minutes of CI, about 95 s a mismatch
       sample.
     - high
     - The corner sweep (``lobe``) and the matching (``lobe_copies``: one
       1.45 ns transient of three copies at fixed codes a sample, each lobe
       into one combiner input inverter) are separate benches, with
       ``minutes`` 3 and 1 for a run. In ``signoff sim signoff/uwb_tx.toml
       lobe lobe_copies -j 2`` of 2026-12-24 they took 2.85 and 8.4
       core-minutes by the time spans of their run folders (about 57 s a
       corner; 10.4 to 19.4 s a sample, of which about 4 s sets up the 1386
       mismatch devices of three extracted copies and 0.8 s finds the
       operating point), 11.2 together: still about 1 over the 10 that the
       CI budget leaves the lobe benches. Tried and not taken: a 10 ps step
       limit (moves the edges by 0.4 ps), the KLU solver (twice as slow), a 1.4 ns
       window (35 ps left after the last lobe), and long steps with trtol 1
       and reltol 1e-4 for the history run (13.5 s to 9 s a corner, 0.2
       core-minutes in all).
     - CI wall time on 2 cores, in the timed CI log.
   * - P1
     - The extracted lobes came out twice the schematic's width and D.
     - high
     - Fixed in the first layout by two facing rows. The rebuilt cell keeps
       them: D's ramp node still carries most of its capacitance in wiring,
       so the schematic's D is about 30 ps short of the extracted one
       (P12).
     - ``lobe`` bench.
   * - P2
     - The two lobes of one copy differed by 5 to 7 ps at the same ``pgc``.
     - high
     - Fixed by the rebuilt gates: the PMOS and NMOS lobes of a copy differ
       by less than 1 ps at every corner (for example 97.59 and 97.31 ps at
       code 10, mos_tt).
     - ``lobe_reach`` (met: 0.23, 0.57 and 0.48 ps at the corners).
   * - P3
     - The lobes did not track the delay line over the corners once the trim
       had set it.
     - high
     - The width is unstarved and does not follow the trim; its 5-bit code
       covers the spread instead: the code nearest 100 ps is 11, 0 and 25 at
       mos_tt, mos_ss and mos_ff, 17 and 28 at the crossings, with the
       widths within 0.23 to 1.94 ps of 100 ps. The price is the step at
       mos_ss, 4.11 ps beside code 0 against 4 ps, because the steps grow
       with the ramp inverter's delay (about 1.7 ps at mos_ff). Two sizes of
       unit capacitor were run: 1.4 um (4.11 ps) and 1.3 um (4.05 ps, the
       fast and cold crossing then needing the last code, 31, in a trial
       whose run folder was not kept). The range leaves no room for a smaller
       step at mos_ss.
     - ``lobe_step`` (pending, 4.11 ps at mos_ss); the crossing runs outside
       CI.
   * - P4
     - T and 2T after the trim must stay within what the DL2 and DL3 codes
       can correct, about 24 ps either way of code 8.
     - high
     - Rebuilt (R30, R31): T is 246.4, 241.3 and 247.4 ps and 2T 489.1,
       497.9 and 478.7 ps at mos_tt, mos_ss and mos_ff, 11.0 ps of room
       at the least on the fixed bench, which has no path gates (P14).
     - ``fixed_reach``
   * - P8
     - At mos_ss the drivers' PMOS lobe came out 48 ps and the NMOS lobe
       61 ps from lobes of 100 ps at the combiner's input (balance 12.9 ps,
       ``signoff sim signoff/uwb_tx.toml lobe --samples 0`` of 2026-12-23,
       with a 6 um stack and the 1.5/0.5 um clamp diode of P11), because
       each stage after the OR delays a lobe's leading edge more than its
       trailing edge.
     - high
     - The NAND3's stacked NMOS are 4.5 um instead of 6 um, which delays the
       trailing edge at the OR. The balance is 1.27, 1.94 and 1.09 ps at
       mos_tt, mos_ss and mos_ff and 0.92 ps at the fast and cold crossing,
       with lobes of 91.6 to 110.1 ps at the gates.
     - ``lobe_balance_ps`` in the lobe bench (printed, no row).
   * - P9
     - W2's lobe grows 31.8 ps from -20 C to 85 C at a held code on the
       schematic (W1: -3.9 ps), because its unstarved ramp inverter does not
       follow the bias.
     - high
     - Not fixed. Codes tuned at one temperature and held would move the
       lobe by about 30 %. A starved ramp current for the width, on the
       trimmed bias, is the next candidate.
     - ``held_band_*`` and ``held_psd_margin`` (pending, bench not built).
   * - P10
     - At mos_ss, -20 C, 1.14 V the top's combiner and drivers lose the
       lobe: it reaches 1.03 V of 1.14 V at the combiner's input, the NAND3's
       output stops at 0.79 V, and neither gate moves.
     - high
     - Not fixed. Other input-inverter, NAND3 and driver sizes and PMOS
       ratios of 3 and 4 were run on the extracted lobes in a sweep outside
       the project's benches, not committed, and none formed a lobe at the
       gates there. The top's OR and drivers need a faster structure.
     - ``unbuilt:cell:uwb_tx`` and ``unbuilt:study:crossings``.
   * - P11
     - With a 1.5/0.5 um clamp diode in ``lobe_bias``, ``vc`` sat 0.09 V
       under the supply at mos_ss, -20 C, 1.14 V, the PMOS copy left
       saturation, and D came out 182 ps at ``c5`` = 0 (a crossing run whose
       folder was not kept) and 140 ps at mos_ss (the lobe run of 2026-12-23
       in P8), against 122.5 ps.
     - high
     - The clamp diode is 6/0.5 um. D at the picked code is now 122.2,
       123.4 and 123.5 ps at the corners, 121.6 ps at the slow and cold
       crossing and 123.2 ps at the fast and cold one. The lower ``vc`` lets
       the ramp node fall to about 0.1 V, so the DAC leaves saturation after
       the edge, and the history figure grew from 1.5 to 2.7 ps (the run of
       2026-12-23) to 2.3 to 3.6 ps (3.12 ps at mos_tt). On the schematic,
       D at code 0 at the slow and cold crossing came out 5 % over D at
       code 4 at mos_tt with the 6/0.5 um diode, 14 and 22 % over with 4/0.5 and 3/0.5 um, and
       80 to 93 % over with diodes of 0.13 um length, which kept the
       history near 1 ps; a wider clamp device and
       a decoupling capacitor on ``vn`` gained under 0.6 ps (schematic
       runs outside the project's benches).
     - ``history_ps`` in the lobe bench (printed, no row).
   * - P12
     - On the schematic D2 does not reach 122.5 ps at mos_tt at any code
       (76 to 99 ps), so the study cannot size D.
     - medium
     - Held: the extracted cell reaches it (code 10 at mos_tt). An explicit
       ramp capacitor would make the schematic predict D.
     - ``doc/lobe_study_runs.rst``; ``lobe`` bench.
   * - P13
     - A fresh draw of the delay bench (seed 9187) gave a largest step of
       5.23 ps in one mos_ff sample, against the 5 ps that ``delay_step``
       holds at the corners.
     - medium
     - Listed miss. ``delay_step`` is judged at the corners, and CI draws
       with its fixed seed. The rebuilt ``pulse_gen`` does not change it:
       ``delay_line`` is the same cell, and DL4 is the only line inside
       ``pulse_gen``.
     - Not rerun here.
   * - P14
     - In ``tx_paths`` the path gates on ``t1`` and ``t2`` are slower than
       the first.
     - medium
     - Open. With DL1 at 8, DL2 cannot reach 245 ps with a code to spare at
       any corner.
     - ``fixed_reach`` omits them.

Delay reference
---------------

These cases come from building ``bias_ref``. The topology figures are from
``make bias_study`` (``.venv/bin/python design/uwb_tx/bias_study.py --jobs 6``
of 2026-12-24, ``doc/bias_study_runs.rst``), on the extracted ``delay_line``
behind an ideal follower. The figures of the cell are from ``signoff sim
signoff/uwb_tx.toml bias --samples 0`` of 2026-12-24 on the extracted
``bias_ref`` and ``delay_line``, with ``--corner mos_ss`` and ``--corner
mos_ff`` and ``--at temp=-20 --at vdd=1.14,1.26`` for the cold runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R13
     - A resistor from the supply into a diode loses about 7 % of its current
       when the supply falls by 60 mV.
     - high
     - Shown on the project's devices: a plain ``rppd`` into a diode drifts
       20.0, 41.3 and 22.1 % at mos_tt, mos_ss and mos_ff with the trim
       held, and its trim misses the slow and cold crossing by 12.8 %.
       ``bias_ref`` is a loop that takes the Vgs of a device across an
       ``rppd`` string less a share of a beta multiplier's current, with a
       start-up branch on each loop and ``pd`` cutting every current.
     - ``delay_drift`` (pending), ``trim_reach``, ``trim_reach_cold``
   * - R16
     - A 4-bit trim linear in current stepped 7.2 % of the delay at the slow
       end.
     - medium
     - ``bt`` has 5 bits over 23 to 54 units, so the largest step is 3.4 %
       (study), and the best code lies 0.80, 0.54 and 0.64 % from the target
       at mos_tt, mos_ss and mos_ff, and 0.06 to 1.01 % at -20 C on either
       supply at mos_ss and mos_ff.
     - ``trim_reach``, ``trim_reach_cold`` (met)
   * - B1
     - With the trim held, the delay of the line must move at most 3 % over
       -20 to 85 C and 1.14 to 1.26 V.
     - high
     - Not met. On an ideal current the line needs 1.15 times the current at
       -20 C and 1.14 V and 0.87 times at 85 C (mos_tt), and even an ideal
       current of one shape for all corners leaves 3.13 %. Five topologies
       were tried (resistor 20 to 41 %, beta multiplier 30 to 71 %, sum 6.2
       to 19.7 %, difference 6.1 to 13.5 %, a matched pair 7.4 to 15.9 %).
       ``bias_ref`` (difference) gives 6.10, 13.47 and 13.42 % at mos_tt,
       mos_ss and mos_ff, worst at the cold, low-supply or hot, low-supply
       corner. A reference whose shape follows the process, or a line whose
       supply sensitivity is smaller, is the next step.
     - ``delay_drift`` (pending with the figure)
   * - B2
     - The reference's wake counts in the buffer's 35 ns settle.
     - high
     - Not met. After ``pd`` falls, ``vref`` comes within 1 mV of its final
       value after 109, 91 and 146 ns at mos_tt, mos_ss and mos_ff (45 to
       158 ns in the cold runs), because it overshoots by about 1.3 mV and the
       start-up injector lets go slowly. From a supply ramp of 1 us it
       settles 10 to 19 ns after the supply reaches 99 %.
     - ``buffer_settle`` (pending, buffer not built)

Pulse shaping and the output stage
----------------------------------

These cases come from the pulse-shaping study, ``make shaping`` of
2026-12-23, on the extracted ``delay_line``, ``delay_fixed`` and
``pulse_gen`` with the schematics of the combiners, drivers and output stage.
Its figures are in ``doc/pulse_shaping_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R14
     - At a loaded Q of 2.5 a 3 % drift of a held trim takes the upper band
       edge past 5.0 GHz.
     - high
     - The study holds the codes and scales every delay by 0.97 and 1.03.
       At Q near 4 the upper edge moves by 83 to 87 MHz for 3 % at mos_tt
       and mos_ff and keeps 262 and 460 MHz of spare at mos_tt and mos_ss,
       but only 111 MHz at mos_ff. At the tuned delays the lower edge is under
       3.1 GHz only at mos_ss (2.333 GHz). Over the 3 % scales it falls 90 MHz
       under 3.1 GHz at mos_tt and keeps 5 MHz at mos_ff, short of the 130 MHz
       asked for, because T is long (P7).
     - Pulse-shaping study; ``held_band_*`` rows wait for the held bench.
   * - R26
     - A band edge within 126 MHz of the window fails once the trim drifts.
     - medium
     - The study reports the spare to each edge over the three scales and
       asks for 130 MHz. No candidate has it on the lower edge yet.
     - Pulse-shaping study; tuning.
   * - P5
     - The first combiner (2/1 um input inverters, a 2 um NAND3 pull-up)
       rose 100 ps and fell 60 ps after its input, so it cut 40 to 60 ps
       from every lobe, and a 100 ps lobe reached the driver as a runt.
     - high
     - Input inverters of 4/2 um and a NAND3 of 6 um devices, and a driver
       input of 4/2 um. A 120 ps input lobe leaves it as 117 to 122 ps at
       mos_ss and mos_ff. The lobe bench now loads ``pulse_gen`` with these
       combiners and drivers.
     - ``lobe`` bench. With the first ``pulse_gen`` it gave a reach of
       3.17 ps and a step of 4.02 ps at mos_tt (CI run of 2026-12-23).
   * - P6
     - With ``x`` floating between the lobes, L_bw rings with the 50 fF pad
       capacitance near 7 GHz, so the 10 dB band runs to 7.4 GHz or more
       (4.93 GHz at mos_ff with 5 nH).
       The divider alone (2.5 kohm) cannot hold ``x`` at that frequency.
     - high
     - A 1 pF ``cap_cmim`` from ``x`` to ground beside the divider, so ``x``
       is a stiff node. The band at mos_tt, 8 nH, drops from 2.874 to
       7.988 GHz to 3.105 to 4.651 GHz.
     - Pulse-shaping study.
   * - P7
     - T stays near 255 ps at mos_tt and over 300 ps at mos_ss even at the
       least DL2 code, and the NMOS lobes after the combiner are 10 to 30 ps
       narrower than the PMOS lobes, so the band's lower edge sits under
       3.1 GHz and each doublet carries charge that lifts the lines under
       1.61 GHz.
     - high
     - Still open. The fixed delays (P4) are rebuilt, and the lobes at the
       gates (P8, P10) come with the top. The study moves DL1 to code 15 to
       shorten T and steps the trim down at mos_ss to form lobes at all.
     - ``fixed_reach``, ``lobe_reach``, ``quint_band_*``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Finding
     - State
   * - S1
     - The bias trim stops at a scale of 0.75, which may not reach a slow part
       at -20 C and 1.14 V, and no bench runs there.
     - The case is real for a trim that stops at 0.75. The edge line is
       1.32 times slower at mos_ss, -20 C and 1.14 V than at mos_tt with the
       reference held (391.5 against 296.3 ps at code 8), which needs a
       current scale of 1.51. The trim now reaches 1/0.6, and the ``delay``
       bench at that crossing finds step 26 within 0.33 %.
     - Fixed for the line and the reference: ``bias_ref``'s code 25 brings
       the line within 0.06 % at the crossing (``trim_reach_cold``, in CI).
       Still open for the block: the tx and wake benches at the crossing
       (``unbuilt:study:crossings``).
   * - S2
     - The sequencer says nothing about data bits that arrive during the wake
       wait, so the RTL and its testbench can agree on any reading.
     - The case is real. The sequencer must have a ``ready`` output that is
       high on each clock that takes a bit; ``burst`` stays high until the last
       bit is taken; ``pd`` rises only after the last pulse has left the block.
     - Not built yet (``unbuilt:rtl:burst_seq``).
   * - S3
     - Codes are tuned at one temperature and held while it changes, but every
       bench retunes at its own corner.
     - The case is real, and larger than first measured. With the
       reference current held, the edge line's code-8 delay falls by about
       16 % from -20 C to 85 C at every corner (mos_tt 317.6 to 267.1 ps,
       mos_ss 371.0 to 309.8 ps, mos_ff 279.3 to 234.2 ps; ``signoff sim ...
       --at temp=-20,27,85``). The reference must therefore fall with
       temperature by about as much, so that it is flat in delay, not in
       current. The datasheet must state the tuning conditions and the range
       over which codes hold.
     - Still open and listed: ``bias_ref`` is built and ``delay_drift``
       misses by 6.1 to 13.5 % (B1); the ``held_*`` rows wait for the held
       bench.
