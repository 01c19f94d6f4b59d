Delay reference
===============

``bias_ref`` sets ``vref``, the gate voltage of the unit sources of every
delay line, which the wake buffer copies onto ``vbn``. Its current comes from
two self-biased loops around ``rppd`` resistors. A Vgs/R loop holds the
gate-source voltage of its NMOS sense device across a chain of 12 resistor
segments, and its current falls as the temperature rises (CTAT). A beta
multiplier of ratio 4 holds the difference of two gate-source voltages across
5 segments in the source of its wide device, and its current rises with
temperature (PTAT).
An NMOS copy of the CTAT current pulls from a PMOS diode on node ``g``, and a
PMOS copy of the PTAT current feeds the same node, so the diode carries the
CTAT current less a share of the PTAT current. That difference falls faster
with temperature than the CTAT current alone.

The trim DAC copies the diode on ``g`` into the output diode of 16 NMOS
fingers of 2/2 um, whose gate and drain are ``vref``. It has 23 always-on PMOS
units and five binary groups of 1 to 16 units, each behind an NMOS switch on
its bit, so the output current is the unit current times (23 + bt). A higher
code gives more current and a shorter delay. At mos_tt, 27 C and 1.2 V the
unit carries about 79 nA, and bt 10 brings a line at code 8 nearest its
target of 296.28 ps.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - bt0 .. bt4
     - input
     - trim code, bt4 most significant; a set bit adds 2^k units of current
   * - pd
     - input
     - power-down, active high; cuts every current, the start-up included,
       and pulls ``vref`` to ``vss``
   * - vref
     - output
     - gate and drain of the output diode, the input of the wake buffer
   * - vdd, vss
     - supply
     - 1.2 V and ground

Trim
----

The code is tuned once, at the process corner's own temperature and 1.2 V,
and held as the part warms or cools. The table gives the code nearest the
target at the three corners and the two crossings, with the residual and the
largest step between neighbouring codes over all 32 codes. Every residual is
within the 3 % of ``trim_reach`` and every step within 4.5 %. The figures
come from ``.venv/bin/python design/uwb_tx/bias_study.py --jobs 6`` of
2026-12-24, run on the schematic into the extracted ``delay_line`` (Delay
reference study runs, section Trim and drift).

.. list-table:: Trim of the schematic
   :header-rows: 1

   * - Condition
     - bt
     - Delay (ps)
     - Residual (%)
     - Largest step (%)
     - Supply current (uA)
   * - mos_tt, 27 C, 1.2 V
     - 10
     - 293.91
     - 0.80
     - 3.31
     - 12.69
   * - mos_ss, 85 C, 1.2 V
     - 17
     - 294.65
     - 0.55
     - 3.26
     - 12.38
   * - mos_ff, -20 C, 1.2 V
     - 4
     - 294.39
     - 0.64
     - 3.34
     - 12.98
   * - mos_ss, -20 C, 1.14 V
     - 25
     - 296.41
     - 0.04
     - 3.15
     - 13.81
   * - mos_ff, -20 C, 1.26 V
     - 3
     - 293.28
     - 1.01
     - 3.38
     - 13.12

The supply current is that of the whole reference at the code of its row,
the current of the output diode included.

Power-down and start-up
-----------------------

With ``pd`` high, switches pull the gates of both loops' NMOS devices to
``vss`` and the gates of their PMOS mirrors and of ``g`` to ``vdd``, so no
current flows in the loops, the resistors or the DAC, and ``vref`` is pulled
to ``vss``. Each loop has its own start-up. While ``pd`` is high, its node
``stc`` or ``stp`` is held low, and the injector behind it is cut by a series
switch. When ``pd`` falls, the injector kicks the loop out of its zero-current
state, and as soon as the loop runs, a PMOS copy of the loop lifts the
start-up node and turns the injector off, so the start-up draws no standing
current. Note that a loop that stopped while ``pd`` stays low would restart
only after the off-state leakage of a small NMOS had pulled its start-up node
low, so ``pd`` must be pulsed to restart it at once.

The reference was woken at each corner and crossing at that condition's
code, once by ``pd`` falling on a settled supply and once by the supply
ramping from 0 in 1 us with ``pd`` low. The times run until ``vref`` stays
within 1 mV of its final value. On the ramp, ``vref`` is within 1 mV before
the supply reaches its value, so that time is given from the end of the
ramp and is negative. The figures come from the same run (Delay reference
study runs, section Start-up).

.. list-table:: Power-down and start-up
   :header-rows: 1

   * - Condition
     - Supply current with pd high (nA)
     - vref (mV)
     - From pd falling (ns)
     - From the end of the ramp (ns)
   * - mos_tt, 27 C, 1.2 V
     - 5.69
     - 204.3
     - 40.7
     - -44.5
   * - mos_ss, 85 C, 1.2 V
     - 16.71
     - 200.5
     - 46.0
     - -41.0
   * - mos_ff, -20 C, 1.2 V
     - 2.59
     - 198.4
     - 38.8
     - -49.5
   * - mos_ss, -20 C, 1.14 V
     - 0.07
     - 294.8
     - 36.4
     - -36.5
   * - mos_ff, -20 C, 1.26 V
     - 2.67
     - 198.2
     - 39.2
     - -50.5

With ``pd`` high, ``vref`` sits at 0.00 mV and the reference draws only the
leakage in the first column.

The beta multiplier settles last. Its start-up overshoots, and the loop then
creeps to its final current over some 30 ns.

Sizes
-----

Every matched device is built from few units, so that a matched layout can
interleave them, and each resistor is a row of identical ``rppd`` segments.
The sizes are in the ``[bias_ref]`` table of ``design/uwb_tx/sizes.toml``,
and the study holds the schematic and the table to the sizes it picked.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Unit
     - Units
   * - PMOS diode on ``g``
     - PMOS 0.5/1 um
     - 29
   * - DAC base and bits
     - PMOS 0.5/1 um
     - 23, then 1, 2, 4, 8, 16
   * - CTAT loop mirror, diode and copy
     - PMOS 0.5/1 um
     - 8 each
   * - CTAT loop diode and its follower
     - NMOS 1/1 um
     - 2 each
   * - CTAT copy into ``g``
     - NMOS 1/1 um
     - 2
   * - PTAT loop mirror, diode and copy
     - PMOS 0.5/1 um
     - 9 each
   * - PTAT loop diode and wide device
     - NMOS 1/1 um
     - 4 and 16
   * - PTAT copy into ``g``
     - PMOS 0.5/1 um
     - 4
   * - start-up copies
     - PMOS 0.5/1 um
     - 4 each
   * - output diode
     - NMOS 2/2 um
     - 16
   * - switches, injectors and the pd inverter
     - NMOS and PMOS 0.5/0.13 um
     - 1 each
   * - CTAT resistor
     - ``rppd`` 0.5/20 um, about 10.4 kohm
     - 12 in series
   * - PTAT resistor
     - ``rppd`` 0.5/20 um
     - 5 in series

Choice of the topology
----------------------

The study sized and ran five candidates, each through the same trim DAC and
output diode (Delay reference study runs, sections Candidates and Trim and
drift). The drift is the largest change of the held code-8 delay over -20 to
85 C and 1.14 to 1.26 V at each corner, against the ``delay_drift`` limit of
3 %. The residual is the ``trim_reach`` figure, against 3 %.

.. list-table:: Drift and trim residual by topology (``.venv/bin/python design/uwb_tx/bias_study.py --jobs 6`` of 2026-12-24)
   :header-rows: 1

   * - Topology
     - Drift mos_tt (%)
     - Drift mos_ss (%)
     - Drift mos_ff (%)
     - Residual mos_tt (%)
     - Residual mos_ss (%)
     - Residual mos_ff (%)
     - Residual mos_ss, -20 C, 1.14 V (%)
     - Residual mos_ff, -20 C, 1.26 V (%)
   * - rppd into an NMOS diode
     - 20.04
     - 41.27
     - 22.05
     - 0.34
     - 0.37
     - 0.09
     - 12.78
     - 0.44
   * - beta multiplier
     - 29.50
     - 71.36
     - 35.71
     - 0.28
     - 0.33
     - 1.28
     - 21.93
     - 0.13
   * - sum of CTAT and PTAT
     - 8.90
     - 19.73
     - 6.15
     - 0.33
     - 0.60
     - 0.94
     - 0.25
     - 1.55
   * - CTAT less PTAT (chosen)
     - 6.10
     - 13.47
     - 13.42
     - 0.80
     - 0.55
     - 0.64
     - 0.04
     - 1.01
   * - two CTAT loops less PTAT
     - 7.42
     - 13.36
     - 15.85
     - 0.14
     - 0.84
     - 0.60
     - 0.32
     - 1.25

The resistor into a diode loses current as the supply falls and gains it as
the part warms, so a slow part at -20 C and 1.14 V stays 12.8 % slow even at
the top code. The beta multiplier's current rises with temperature, the
opposite of what the line needs, and its slow crossing is out of reach too.
The line itself is about 16 % faster at 85 C than at -20 C on a fixed
current at every corner, so the reference current must fall by about a fifth
over the range. The sum of a CTAT and a PTAT current falls too little at
mos_ss, and the sweep gave the PTAT share its least value. Subtracting the
PTAT share makes the current fall faster, which brings mos_ss from 19.7 % to
13.5 %. A second CTAT loop of lower current density, subtracted as well,
gained nothing. The CTAT less PTAT reference is chosen, because it has the
least drift and meets the trim at every corner and crossing.

Limits not met
--------------

No candidate meets ``delay_drift``. The chosen reference moves the held delay
by 6.1 % at mos_tt, 13.5 % at mos_ss and 13.4 % at mos_ff, against 3 %. The
worst points are mos_ss at -20 C and 1.14 V and mos_ff at 85 C. Two causes
were found in the study.

* The line's own supply sensitivity differs by corner. On a fixed current its
  delay rises by 5.5 % from 1.2 to 1.14 V at mos_ss and -20 C but by 1.5 % at
  mos_ff and -20 C, so a supply behaviour of the reference that suits one
  corner misses the other.
* The line needs about the same fall of current with temperature at every
  corner (the current needed at 85 C is 0.78 to 0.80 of that at -20 C), but
  with one weight the reference's current falls too much at mos_ff and too
  little at mos_ss. At 1.2 V the held delay comes out 11.6 % long at mos_ff
  and 85 C, and 4.0 % long at mos_ss and -20 C. A weight that suits mos_ss
  leaves mos_ff slower still when hot, and the reverse.

Even an ideal current source whose temperature and supply shape is free but
the same at every corner leaves at best 3.13 % of drift on this line, and
5.33 % if it is flat in supply (Delay reference study runs, section Line on
an ideal current). The row therefore needs a change of the line, chiefly a
smaller supply sensitivity at mos_ss, as well as the reference.

The extracted cell takes 109, 91 and 146 ns from ``pd`` falling to bring
``vref`` within 1 mV at mos_tt, mos_ss and mos_ff, and 45 to 158 ns in the
cold runs (``signoff sim signoff/uwb_tx.toml bias`` of 2026-12-24, table in
Layout and the extracted cell), far more than the 35 ns that
``buffer_settle`` allows the reference and the wake buffer together. A
pulse formed on ``vref`` as it stands 50 ns after ``pd`` falls is out of mask
at mos_tt, mos_ss and mos_ff, whatever the wake buffer does, so the ``wake``
row fails with this reference.

No mismatch sample of the reference has been run.

Layout and the extracted cell
-----------------------------

``design/uwb_tx/bias_ref_layout.py`` reads the devices of the schematic and
draws them from the library: the NMOS of both loops, the switches and the
start-up in one ptap ring, the output diode in a ring of its own, every PMOS
in one ntap ring, and the 17 ``rppd`` segments in a row of their own over the
substrate. ``make tx`` builds ``build/bias_ref.gds``, 234 by 38 um, and the
cell passes DRC, LVS and PEX in ``signoff run signoff/uwb_tx.toml`` of
2026-12-24. ``design/uwb_tx/rings.toml`` lists its three transistor groups.

The ``bias`` bench runs the extracted ``bias_ref`` into the extracted
``delay_line`` at code 8 through an ideal follower. It searches the code at
the run's own temperature and supply, holds it over -20 to 85 C and 1.14 to
1.26 V, and wakes the reference from ``pd`` and from a supply ramp of 1 us.
The measure ``python -m cunning.analysis.bias`` prints ``trim_residual_pct``
(row ``trim_reach``, and ``trim_reach_cold`` at -20 C on either supply at
mos_ss and mos_ff), ``drift_pct`` (row ``delay_drift``), ``idd_ua``,
``startup_ns`` from ``pd`` falling and ``ramp_startup_ns`` from the supply
reaching 99 %, each to ``vref`` within 1 mV of its final value.

.. list-table:: Extracted cell (``signoff sim signoff/uwb_tx.toml bias --samples 0`` of 2026-12-24, cold runs with ``--at temp=-20 --at vdd=1.14,1.26``)
   :header-rows: 1

   * - Condition
     - bt
     - Residual (%)
     - Drift held (%)
     - Supply current (uA)
     - Start from pd (ns)
     - Start from the ramp (ns)
   * - mos_tt, 27 C, 1.2 V
     - 10
     - 0.80
     - 6.10
     - 12.7
     - 109
     - 13
   * - mos_ss, 85 C, 1.2 V
     - 17
     - 0.54
     - 13.47
     - 12.4
     - 91
     - 19
   * - mos_ff, -20 C, 1.2 V
     - 4
     - 0.64
     - 13.42
     - 13.0
     - 146
     - 11
   * - mos_ss, -20 C, 1.14 V
     - 25
     - 0.06
     - 16.46
     - 13.8
     - 88
     - 11
   * - mos_ss, -20 C, 1.26 V
     - 15
     - 0.39
     - 17.31
     - 13.6
     - 71
     - 10
   * - mos_ff, -20 C, 1.14 V
     - 5
     - 0.62
     - 8.86
     - 12.8
     - 158
     - 11
   * - mos_ff, -20 C, 1.26 V
     - 3
     - 1.01
     - 17.28
     - 13.1
     - 45
     - 11

The drift of a cold run is taken from that run's own code, so only the three
corner rows are judged by ``delay_drift``. The extracted cell takes longer
to wake than the schematic did in the study. At mos_ff its ``vref``
overshoots by about 1.3 mV and comes back within 1 mV only after about
170 ns.
