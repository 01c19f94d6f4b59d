Pulse shaping
=============

The output stage turns the combined lobes into the pulse on ``out``. The
combined PMOS lobe ``op`` drives the output PMOS through ``driver_p`` (three
inverters), and the combined NMOS lobe ``on`` drives the output NMOS through
``driver_n`` (two inverters). Both devices work on node ``x``, and the
``cap_cmim`` C_ps couples ``x`` to the pad node ``out``. The bond wire L_bw,
the pad capacitance and the 50 ohm load are in the testbench only. The
schematics are ``design/uwb_tx/combiner.spice``, ``driver_p.spice``,
``driver_n.spice``, ``output_stage.spice`` and ``mid_bias.spice``, and
``tx_paths.spice`` and ``tx_core.spice`` place them with the three paths.

Which drive mode and which network keep both the band and the FCC mask was
decided by the study below, on the extracted ``delay_line``, ``delay_fixed``
and ``pulse_gen``.

Choice
------

``x`` is voltage-driven. It rests at half the supply on the ``rppd`` divider
``mid_bias`` (two 5 kohm arms, switched off in power-down), and a 1 pF
``cap_cmim`` from ``x`` to ground makes it a stiff node, so each lobe moves
``x`` by its charge and each mono-cycle is a doublet with no DC content.
L_bw is 8 nH (a loaded Q near 4 into 50 ohm) and C_ps is 143 fF, which puts
the series resonance beside the 50 fF pad capacitance at 4.05 GHz. The
study ran the output PMOS at 4/0.13 um and the output NMOS at 2/0.13 um, and
``tx_core`` carries half of each, which keeps 3 dB of margin at mos_tt (see
Results).

This is the better of the two candidates at every corner, but it does not
meet the band and the PSD margin yet. The figures and the reasons follow.

Testbench
---------

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Note
   * - L_bw
     - 8 nH (5 nH for the second network)
     - package inductor, an ideal element of the testbench
   * - Pad capacitance
     - 50 fF at ``out``
     - the kit's bond-pad model is empty, so the testbench adds it
   * - Load
     - 50 ohm
     - the antenna
   * - C_ps
     - 143 fF at 8 nH, 259 fF at 5 nH
     - square ``cap_cmim``, 9.78 um and 13.145 um a side

ESD devices on ``out`` are not part of this release.

Study
-----

``make shaping`` runs ``design/uwb_tx/shaping.py``. It first runs the
``core`` bench of ``signoff/uwb_tx.toml`` for the extracted cells and the
corner headers, and then works at each corner in three steps.

1. The reference current is set on the trim ladder of the ``delay`` bench so
   that a reference ``delay_line`` at code 8 is nearest its delay at mos_tt on
   the nominal current, which the study measures first on the same extracted
   line instead of reading the benches' delay target. Where the widest width
   code then gives no lobe of 100 ps, the ladder is stepped down two rungs at
   a time.
2. A simple search on the three paths (``tx_paths`` with the drivers and the
   output stage as load): ``pgc`` for a mean lobe width of 100 ps after the
   combiners, c5 for D = 125 ps between the output devices' gates, then c2
   for T = 250 ps and c3 for 2T = 500 ps between the PMOS lobes. DL1 stays at
   code 8 unless T stays long at c2 = 0, and then it moves to code 15.
3. The quintuplet of the last front-end run (one 5 ns slot) is replayed into
   every 1 bit of a 31-bit PRBS-5 burst at 200 MHz, after the 20 ns warm-up,
   into the drivers, the output stage and the network of each candidate. The
   replay holds the codes and scales every time after the strobe by 0.97, 1
   and 1.03 for the 3 % drift of a held trim.

The replay is the study's shortcut: it assumes every pulse of the burst is
the same, which the ``delay_history`` row holds to 2 ps for the lines, and
it is not a substitute for the tx bench. The band, ``psd_margin_db``,
``energy_pj`` and ``overlap_ps`` come from ``cunning.analysis.spectrum``.
The largest swing that keeps 3 dB of margin is the simulated peak-to-peak
swing scaled by the margin's distance from 3 dB, which assumes that the
spectrum's shape does not change with the drive. One further run with the
output devices halved checks that assumption at mos_tt (see Results).

The trim, codes and lobes that the search found:

.. include:: pulse_shaping_runs.rst

The spare to each band edge is the least over the three delay scales, and
at least 130 MHz is needed on each side.

Results
-------

The figures below are from ``make shaping`` of 2026-12-23 (results in
``build/shaping/results.json``, tabled above).

.. list-table:: Voltage drive, L_bw 8 nH, at the tuned delays
   :header-rows: 1

   * - Corner
     - Band (GHz)
     - Spare low, high over 3 % (MHz)
     - Margin (dB)
     - Vpp (mV)
     - Vpp at 3 dB (mV)
     - Energy (pJ)
     - Overlap (ps)
   * - mos_tt
     - 3.105 to 4.651
     - -90, 262
     - -2.6 at 1.60 GHz
     - 33.6
     - 17.6
     - 13.88
     - 0
   * - mos_ss
     - 2.333 to 4.539
     - -849, 460
     - -2.8 at 1.40 GHz
     - 16.3
     - 8.3
     - 11.87
     - 6.2
   * - mos_ff
     - 3.209 to 4.806
     - 5, 111
     - -4.9 at 1.60 GHz
     - 48.9
     - 19.7
     - 15.07
     - 0

The current-driven candidate (``x`` floating between the lobes) fails by a
wide margin. Between the lobes nothing holds ``x``, so L_bw rings with the
pad capacitance and the small capacitance of ``x`` near 7 GHz. The 10 dB band
runs from under 3 GHz to 7.4 GHz or more (to 4.93 GHz at mos_ff with 5 nH),
and the PSD margin is -18.3 to -21.5 dB at the simulated swing at every
corner, which leaves 8.5 to 9.7 mV of swing at 3 dB of margin. The divider
alone (``divider`` in the runs table, mos_tt only) is no better, at 2.86 to
7.87 GHz and -18.7 dB, because 2.5 kohm does not hold ``x`` at 7 GHz.

The voltage-driven candidate with the shunt C_x removes the ringing, and the
upper band edge keeps more than 130 MHz at mos_tt and mos_ss. The worst line
sits in the 0.96 to 1.61 GHz segment at every corner, so the mask, not the
band, sets the swing: about 18 mV peak to peak at mos_tt and 20 mV at mos_ff.
A loaded Q near 4 gives 4.1 to 4.2 dB more margin than 2.5 at every corner
with voltage drive, as expected from the steeper skirt of the series network.

The plot below is the quintuplet PSD at mos_tt, voltage drive, 8 nH and the
full-size output devices, at the tuned delays (replayed x1.001), from ``make
shaping`` of 2026-12-23. The red segments are the FCC indoor mask. The lines
at multiples of 200 MHz stand about 15 dB above the rest, and the line at
1.6 GHz sets the margin. The generator now labels the mask and draws the
3 dB back-off as well, but this plot is the one from that run, because
drawing it again needs the study's runs again:

.. image:: pulse_shaping_psd.png

The swing at 3 dB of margin was checked once with a further run of the same
``make shaping``: the output devices halved to 2/0.13 and 1/0.13 um at
mos_tt, 8 nH and the 0.97 delay scale gave 17.4 mV and a margin of 4.87 dB,
where scaling the full-size run (34.9 mV, -1.05 dB) predicts 4.99 dB. The
generated table lists the full-size runs only, so these figures appear here
alone. The band moved by 2 MHz. ``tx_core`` therefore carries the halved
devices. At mos_ff, under the 1.03 scale, the
margin needs about a third of the simulated size, which the tx bench must
settle.

At mos_tt the unscaled replay stalled ngspice with a time step too small at
41.4 ns in every candidate, with Gear integration as well. Those runs were
replayed 0.1 % longer (``replayed x1.001`` in the table), which moves the
band by about 0.1 %.

Rows not met
------------

No candidate keeps 130 MHz to both band edges at every corner. Both meet a
3 dB PSD margin only below the swing that was simulated, so the output
devices must shrink to reach it, and the ``swing`` stretch row of 50 mV is
out of reach for both. The causes of the band's low edge lie ahead of the
output stage:

* T and 2T are long. With DL1 at code 15 and DL2 and DL3 at code 0, T stays
  at about 255 ps at mos_tt, so the band's lower edge sits near 3.1 GHz
  (``unbuilt:cell:delay_fixed``).
* At mos_ss the lobes do not reach the supply at the trimmed current and
  vanish in the combiner, so the study steps the trim down to rung 3. Every
  delay is then about 23 % slower, T is over 300 ps and the band falls to
  2.3 GHz. The lobes there are also wider than the guard, so the output
  devices conduct together for 6.2 to 8.0 ps (``held_overlap`` in
  ``signoff/pending``).
* The NMOS lobes come out 10 to 30 ps narrower than the PMOS lobes after the
  combiner, so each doublet carries net charge, which lifts the lines under
  1.61 GHz.

Energy
------

At mos_tt the voltage-driven candidate gives an ``energy_pj`` of 13.88 pJ.
The hand figure is the standing current times the 155 ns window over 16
pulses. The rest current is 735 uA for the paths, 104 uA for the divider,
drivers and output stage, and 2.5 uA for the reference branch, 0.84 mA in
all, which gives 9.78 pJ. The paths' switching adds 3.54 pJ a pulse (the
quintuplet run's 7.95 pJ for one slot, less 5 ns of rest current), so the
standing and switching parts come to 13.32 pJ. The other 0.56 pJ is the
switching of the drivers and the output stage, so the energy measure agrees
with the hand figure and does not count anything twice. The reference stands
in for ``bias_ref``, and ``classab_buffer`` is not counted yet.
