Crossings of the ranges
=======================

The three sign-off corners tie the supply, the temperature and the resistor
and capacitor corners to the process corner. We ran the mixer at four
crossings of those ranges, after the gain was traded back from P1dB, to see
whether a block stops working or a specification row is missed where the
ranges do not move together.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_rlow``
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ``ff_hot_lowv``
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ``ss_hot_lowv``
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ``ff_cold_rhigh``
     - ff
     - 1.98 V
     - -20 C
     - high

The crossings are the four corners of ``benches/crossings.toml``, which
``make crossings`` appends to ``signoff/mixer.toml`` in
``build/crossings.toml`` and runs each bench at. The first results below
come from the transistor schematic, before the core was drawn, through a
scratch configuration with the same corners. Each bench was run once at
each crossing with this command (the comparator also with
``--samples 2``):

.. code-block:: sh

   signoff sim build/crossings/mixer_crossings.toml BENCH --corner NAME --samples 0

Results on the schematic
------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Result
     - Specification
   * - ``ss_cold_rlow``
     - conversion
     - gain, P1dB
     - 13.18 dB, -14.6 dBm
     - met
   * - ``ss_cold_rlow``
     - s11
     - S11 at 900 MHz
     - -15.0 dB
     - met
   * - ``ss_cold_rlow``
     - power
     - supply power
     - 4.26 mW
     - met
   * - ``ss_cold_rlow``
     - comparator
     - offset, no mismatch and draw 1
     - 0.00 mV, -0.35 mV
     - met
   * - ``ff_hot_lowv``
     - conversion
     - gain, P1dB
     - 11.93 dB, -13.6 dBm
     - met
   * - ``ff_hot_lowv``
     - s11
     - S11 at 900 MHz
     - -16.2 dB
     - met
   * - ``ff_hot_lowv``
     - power
     - supply power
     - 4.39 mW
     - met
   * - ``ff_hot_lowv``
     - comparator
     - offset, no mismatch and draw 1
     - 0.00 mV, -0.57 mV
     - met
   * - ``ss_hot_lowv``
     - conversion
     - gain, P1dB
     - 11.67 dB, -15.6 dBm
     - met
   * - ``ss_hot_lowv``
     - s11
     - S11 at 900 MHz
     - -16.2 dB
     - met
   * - ``ss_hot_lowv``
     - power
     - supply power
     - 4.46 mW
     - met
   * - ``ss_hot_lowv``
     - comparator
     - offset, no mismatch and draw 1
     - 0.00 mV, -0.49 mV
     - met
   * - ``ff_cold_rhigh``
     - conversion
     - gain, P1dB
     - 14.05 dB, -14.3 dBm
     - met
   * - ``ff_cold_rhigh``
     - s11
     - S11 at 900 MHz
     - -16.8 dB
     - met
   * - ``ff_cold_rhigh``
     - power
     - supply power
     - 5.47 mW
     - met
   * - ``ff_cold_rhigh``
     - comparator
     - offset, no mismatch and draw 1
     - 0.00 mV, -0.92 mV
     - met

Every block worked at every crossing and no specification row was missed.
The comparator's second draw gave -1.29 to -1.68 mV over the crossings, and
its row (sigma at most 2 mV) held on the two draws at each.

Findings
--------

- The lowest gain and the lowest P1dB of all seven corners are at
  ``ss_hot_lowv`` (11.67 dB, -15.6 dBm), below ff_hot (12.06 dB). Slow
  devices at 85 C give the least gm, and 1.62 V with high resistors leaves
  the quad the least Vds. We propose it as a project row for the
  conversion bench, because it is the corner the extracted core is most
  likely to miss first.
- At ``ss_hot_lowv`` the IF common mode falls to 0.96 V and ``vb_lo`` rises
  to 1.39 V, which leaves the PMOS feed 0.23 V. Both are lower than at
  ss_cold (1.00 V, 0.27 V).
- At ``ss_cold_rlow`` the tail node sits at 0.23 V, because the low replica
  resistor lowers it, close to where the LO ripple pushed the tail into
  triode in the first cut. The gain there is still 13.2 dB.
- At ``ff_cold_rhigh`` the DAC step is 1.41 mV, the largest of all
  corners and close to the 1.5 mV limit, since the high resistors and the
  fast devices both raise it.

The bias figures come from an operating point with the LO at balance and a
200 ns transient with the LO running, in a scratch deck run at each
crossing. The P1dB at every crossing lies between two conversion levels
3 dB apart.

Results on the extracted core
-----------------------------

The crossings were run again once the core was drawn, with the extracted
core in every bench, by ``make crossings`` at commit 109ef18 on
2026-12-25 (the four corners side by side, ``signoff sim
build/crossings.toml conversion s11 power comparator trim --corner NAME
--samples 0``). The comparator and the trim deck ran without mismatch here,
so they show that the blocks work, and their sigma rows stand at the three
sign-off corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, P1dB
     - S11
     - Power
     - Comparator offset
     - DAC step, headroom
   * - ``ss_cold_rlow``
     - 13.08 dB, -14.9 dBm
     - -21.4 dB
     - 4.25 mW
     - -0.005 mV
     - 1.03 mV, 32.3 mV
   * - ``ff_hot_lowv``
     - 11.79 dB, -13.8 dBm
     - -26.2 dB
     - 4.40 mW
     - -0.005 mV
     - 1.16 mV, 36.5 mV
   * - ``ss_hot_lowv``
     - 10.70 dB, -15.4 dBm
     - -12.3 dB
     - 4.45 mW
     - -0.005 mV
     - 1.24 mV, 39.1 mV
   * - ``ff_cold_rhigh``
     - 13.38 dB, -14.4 dBm
     - -13.7 dB
     - 5.49 mW
     - -0.005 mV
     - 1.43 mV, 45.0 mV

Every block worked and every specification row held at every crossing.
The extracted core costs 0.1 to 1 dB of gain against the schematic, and
``ss_hot_lowv`` is still the lowest (10.70 dB). Its S11 of -12.3 dB is
the closest to the limit of any corner. Because the three sign-off corners
do not reach these two crossings, ``signoff/mixer.toml`` holds them as
project rows: ``conversion_gain_slow_hot``, ``input_p1db_slow_hot`` and
``s11_slow_hot`` at ss_cold with ``at = {temp = 85}``, and ``conversion_gain_fast_low_supply``
at ff_hot with ``at = {vdd = 1.62}``.

Results with every cell drawn
-----------------------------

The crossings were run once more after the comparator and the mute were
drawn and the DAC's unit current was lowered, with the extracted core,
comparator and mute in every bench, at commit ce826c2 on 2026-12-25. The
conversion, s11 and power benches ran once with no mismatch, and the
comparator and trim benches on the 30 mismatch samples of their rows
(``signoff sim build/crossings.toml conversion s11 power --corner NAME
--samples 0`` and ``signoff sim build/crossings.toml comparator trim
--corner NAME``, as ``make crossings`` runs them). ``ff_cold_rhigh`` is now
a corner of ``signoff/mixer.toml``, so its figures are those of the release
run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, P1dB (one draw)
     - S11 (one draw)
     - Power (one draw)
     - Comparator offset, 30 samples
     - DAC step, worst carry, least headroom, 30 samples
   * - ``ss_cold_rlow``
     - 13.01 dB, -14.95 dBm
     - -22.5 dB
     - 4.23 mW
     - sigma 0.62 mV, -1.41 to +1.41 mV
     - 1.03 mV, 0.30 step, 15.6 mV
   * - ``ff_hot_lowv``
     - 11.66 dB, -13.87 dBm
     - -25.5 dB
     - 4.37 mW
     - sigma 0.66 mV, -1.72 to +1.41 mV
     - 1.14 mV, 0.25 step, 19.3 mV
   * - ``ss_hot_lowv``
     - 10.41 dB, -15.30 dBm
     - -11.5 dB
     - 4.43 mW
     - sigma 0.61 mV, -1.41 to +1.41 mV
     - 1.20 mV, 0.25 step, 20.5 mV
   * - ``ff_cold_rhigh``
     - 13.11 dB, -14.38 dBm
     - -12.8 dB
     - 5.46 mW
     - sigma 0.57 mV, -1.41 to +1.41 mV
     - 1.44 mV, 0.29 step, 23.9 mV

Every block worked and every specification row and project row held at
every crossing, on samples wherever a row holds samples. ``ss_hot_lowv``
is still the lowest in gain (10.41 dB) and S11 (-11.5 dB). Against the
extracted core with schematic comparator and mute it lost 0.3 dB of gain
and 0.8 dB of S11; the S11 is the drawn mute's, which adds about 74 fF to
each port node (-13.2 dB with the mute as a schematic, in
``doc/notes/mute_layout.rst``). The largest DAC step, 1.44 mV at ``ff_cold_rhigh``, now holds
on all 30 samples, where 7 of 30 had exceeded 1.5 mV before the unit
current was lowered (``doc/notes/dac_step_crossing.rst``). The crossing
rows at ss_cold with ``at = {temp = 85}`` and at ff_hot with
``at = {vdd = 1.62}`` give the same figures as ``ss_hot_lowv`` and
``ff_hot_lowv`` above.

The quadrature variant
----------------------

``make crossings_iq`` appends ``benches/crossings.toml`` and
``benches/crossings_iq.toml`` (the fourth crossing, ``ff_cold_rhigh``, which
is not a corner of the variant's configuration) to
``signoff/mixer_iq.toml`` and runs the conversion, s11 and power benches at
each crossing on one draw with no mismatch, and the trim and image benches
on the samples of their rows (30 and 2). The variant's core is its
schematic with ``mixer_core``'s extracted capacitances, and its comparators
and mute are extracted. The figures below come from ``make crossings_iq``
at commit 5102205. The two paths give the same gain and P1dB to 0.001 dB,
so one figure stands for both, and the trim and image columns give the
worst of the I and Q paths and of the samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, P1dB, smallest quad Vds
     - S11
     - Power
     - DAC step, worst carry, least headroom, 30 samples
     - Image rejection, gain imbalance, phase error, 2 samples
   * - ``ss_cold_rlow``
     - 12.29 dB, -14.74 dBm, 554 mV
     - -21.5 dB
     - 4.30 mW
     - 0.96 mV, 0.25 step, 18.5 mV
     - 43.7 dB, -0.108 dB, +0.14 degree
   * - ``ff_hot_lowv``
     - 10.72 dB, -13.17 dBm, 455 mV
     - -25.2 dB
     - 4.41 mW
     - 1.00 mV, 0.21 step, 20.9 mV
     - 45.0 dB, -0.093 dB, +0.10 degree
   * - ``ss_hot_lowv``
     - 8.69 dB, -13.88 dBm, 219 mV
     - -11.7 dB
     - 4.48 mW
     - 1.05 mV, 0.20 step, 22.3 mV
     - 49.4 dB, -0.013 dB, -0.41 degree
   * - ``ff_cold_rhigh``
     - 11.91 dB, -14.48 dBm, 530 mV
     - -12.8 dB
     - 5.52 mW
     - 1.27 mV, 0.25 step, 25.6 mV
     - 44.5 dB, -0.091 dB, +0.12 degree

Every block worked and every project row of the variant held at every
crossing. ``ss_hot_lowv`` is again the lowest in gain and S11. There the
first loads, 864 ohm a side, had left the quads 163 mV and the gain at
7.77 dB, under the 8 dB row; at 780 ohm it is 8.69 dB
(``doc/notes/mixer_iq.rst``), and the crossing is held in CI by the rows
``conversion_gain_i_slow_hot``, ``conversion_gain_q_slow_hot``,
``input_p1db_slow_hot`` and ``s11_slow_hot``. The largest DAC step, 1.27 mV
at ``ff_cold_rhigh``, is under 1.5 mV on all 30 samples, so that crossing
stays outside the variant's configuration.
