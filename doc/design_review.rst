Design review
=============

A design review of the plan came before any design work, and a second reading
of the plan added three cases. This table keeps each failing case in the
project's terms, how serious it is, what the design does about it, and the test
or run that covers it. A row whose part is not built yet says so, and the part is listed in
``signoff/pending``.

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
       14 to 24 dB at the planned swing.
     - high
     - The spectrum sets the amplitude. A pulse-shaping study compares a
       series-resonant current drive with a voltage drive resting at VDD/2.
     - Not covered yet: the study and the ``psd_margin`` row come with the
       output stage (``unbuilt:study:pulse_shaping``).
   * - R2
     - Read from the line spectrum, every band edge snaps to a 200 MHz line,
       and a true edge at 3.02 GHz passes as 3.20 GHz.
     - high
     - The band comes from the energy spectral density of one settled pulse,
       zero-padded to 1 MHz.
     - Not covered yet: comes with the spectrum measurement.
   * - R3
     - Lobes of T/2 let the NMOS of one mono-cycle overlap the PMOS of the
       next.
     - high
     - w = 0.4 T, D = T/2, and ``overlap_ps`` is measured on the whole train;
       tuning rejects a code where it is not zero.
     - Not covered yet: comes with the tx bench and tuning.
   * - R4
     - One 4-bit line cannot span the long delays in small steps, the step
       grows as 1/I, and a long starved stage swallows a 100 ps pulse.
     - high
     - Long delays are chains of short starved stages; code bits switch unit
       sources off, so delay rises with code; a bias trim takes up the common
       spread.
     - ``delay`` bench: ``delay_monotonic`` and ``delay_monotonic_mc`` are met
       at every corner and in every sample. The three-pulse train is still lost
       after extraction (see below), so this case stays open for the line's
       speed.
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
       the same for a line that does not switch, and fails only on a missing
       or garbled waveform file.
     - ``tests/test_delay_measure.py`` (inverted output, lost train, missing and
       garbled files); the fault rows come with their faults.
   * - R8
     - A finger under 0.3 um that is no multiple of 10 nm gets no contacts,
       the traceback lands in the GDS stream, and make keeps an empty file.
     - medium
     - The library refuses off-grid sizes, fingers under the kit minimum and
       such fingers before any PCell is called; the Makefile writes under a
       temporary name and has ``.DELETE_ON_ERROR``.
     - ``tests/test_library.py`` (``test_bad_sizes_are_refused``). The command
       line, its exit codes and the contact check after generation come with the
       primitive commands.
   * - R9
     - On 2 cores the faults and benches leave no time for the rest of CI.
     - medium
     - A core-minute budget, ``minutes`` on every bench, long solver steps
       between edges, and a timed CI log.
     - ``.ci/run`` prints each step's time. One ``delay`` run takes 3.5 to
       3.8 s of ngspice on one core: the decks that ``signoff sim`` left for
       mos_ff and for mos_ss at -20 C and 1.14 V, rerun alone.
   * - R10
     - The kit's bond-pad model is empty, so no bench sees the pad
       capacitance.
     - low
     - The testbench adds the pad capacitance beside L_bw.
     - Not covered yet: comes with the tx bench.
   * - R11
     - Three ideal doublets through 2.2 nH span 3.02 to 4.89 GHz, wider than
       the window.
     - high
     - The study sizes the network for a loaded Q of about 2.5 or more.
     - Not covered yet: comes with the pulse-shaping study.

Delay line after extraction
---------------------------

The extracted ``delay_line`` is monotonic with margin, but it is slower than
the timing plan assumes. The stage nets cross the routing channel, which adds
4 to 6 fF of wiring to each of them, so the rising delay at the middle code at
mos_tt is 222 ps after extraction against 157 ps on the schematic. At every corner
the three 100 ps pulses of the ``delay`` bench leave no output pulse. The
schematic passes them at mos_tt (81, 90 and 91 ps) and mos_ff (92, 98 and
98 ps) but loses them at mos_ss too. The fix lies in the layout of the
stages (local first-metal wiring between the facing stage devices, or a short
channel of their own), not in the sizes, and is open.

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
     - With an ideal reference current the extracted line at mos_ss, -20 C and
       1.14 V is 1.30 times slower than at mos_tt on the rising edge and 1.33
       times on the falling edge (``signoff sim ... --corner mos_ss --at
       temp=-20 --at vdd=1.14``). A trim of 0.75 just covers that, with no room
       for the reference's own drift. The bias block must reach a scale of 0.7
       or less and be benched at that crossing.
     - Open; the trim and the crossing benches are not built
       (``unbuilt:study:crossings``).
   * - S2
     - The sequencer says nothing about data bits that arrive during the wake
       wait, so the RTL and its testbench can agree on any reading.
     - Holds for the plan. The sequencer must have a ``ready`` output that is
       high on each clock that takes a bit; ``burst`` stays high until the last
       bit is taken; ``pd`` rises only after the last pulse has left the block.
     - Not built yet (``unbuilt:rtl:burst_seq``).
   * - S3
     - Codes are tuned at one temperature and held while it changes, but every
       bench retunes at its own corner.
     - With an ideal reference current the line's middle-code delay at mos_ss
       moves by 3 % from 85 C to -20 C, so the drift comes mostly from the
       reference branch, which is not built. The datasheet must state the drift
       after which codes are reloaded, and a bench must hold codes over it.
     - Not built yet (``unbuilt:study:tuning``, ``unbuilt:study:crossings``).
