Gain traded back from linearity
===============================

The first cut held its conversion gain with 1 dB to spare (8.99 dB at
ff_hot) and its P1dB with 10 dB to spare (-11.2 dBm at ss_cold).
Extraction and the core's wiring will take gain, so part of the P1dB margin
was traded back for gain on the schematic before the core is drawn.

What was changed
----------------

The gain of each side with the input matched goes as the effective fT of the
RF pair over the square root of its input resistance, so we raised the
effective fT and held the input resistance near 50 ohm.

.. list-table::
   :header-rows: 1

   * - Block
     - First cut
     - Now
     - Reason
   * - ``transconductor`` C_ex
     - MIM 26 x 26 um (1.35 pF)
     - MIM 21 x 21 um (0.9 pF)
     - effective fT from about 1.2 GHz to 1.9 GHz at tt
   * - ``transconductor`` pair
     - W 43.2 um, nf 8, L 0.15
     - W 48 um, nf 8, L 0.15
     - gm/ID from 8.0 to 8.4 at ff_hot (tables, 1.3 mA a side)
   * - ``transconductor`` R_deg
     - res_generic_po W 6 L 1
     - res_generic_l1 W 6 L 3.9
     - 8 ohm at tt as before, drawn in li1 so its contacts stay out of it
   * - ``tail_bias`` RF replica
     - W 2.66 um
     - W 2.96 um
     - 80 uA at the pair's new density (27 uA/um)
   * - ``degeneration_coils``
     - 5.6 nH
     - 3.2 nH
     - omega_T,eff L near 38 ohm, so R_in stays near 50 ohm
   * - ``input_match``
     - 25.7 nH, 0.3 pF shunt
     - 35 nH, 0.2 pF shunt
     - resonates the smaller gate capacitance

The load resistance, the tail current and the quad were left alone. Each
of them would have lowered the IF common mode at ss_cold, which sits at
1.00 V and feeds the comparator's NMOS pair, and a larger load would have
called for a smaller DAC unit. So the IF common mode, the power and the
DAC step are where they were.

The second step of C_ex (22.5 um to 21 um) gave only 0.4 dB at ff_hot for
1 dB of P1dB at ss_cold. The series coil of the match grows as the gate
capacitance shrinks, and at Q 10 its loss is now about a third of the real
part at the port, so a further cut in C_ex buys little. The next lever, if
the extracted core falls short, is the load resistance with the DAC unit
scaled down.

The li1 degeneration resistor simulates at every corner of the kit (it is a
model resistor, so it is instanced as ``rdp`` and ``rdn``). It spreads more
than the poly bar it replaces: 6.2 ohm with low resistors and 9.6 ohm with
high ones, against 7.1 and 9.3 ohm.

Figures
-------

All figures come from the schematic, worst of the three corners, with the
corner named. Commands are run from the project's root. The first cut was
simulated from the last commit before the change through a scratch
configuration, ``build/base/mixer_base.toml``, whose library and decks point
at a copy of that commit's ``spice/`` and ``benches/`` (not committed).

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - First cut
     - Now
   * - conversion gain (tt, ss_cold, ff_hot)
     - at least 10.5 dB
     - 9.94, 9.92, 8.99 dB
     - 13.33, 13.41, 12.06 dB
   * - P1dB (tt, ss_cold, ff_hot)
     - at least -17 dBm
     - -10.4, -11.2, -9.7 dBm
     - -14.0, -14.8, -13.1 dBm
   * - S11 at 900 MHz (tt, ss_cold, ff_hot)
     - at most -12 dB
     - -18.3, -14.9, -19.8 dB
     - -20.4, -16.5, -15.5 dB
   * - power at tt
     - at most 6 mW
     - 4.91 mW
     - 4.91 mW
   * - SSB noise figure estimate (tt, ss_cold, ff_hot)
     -
     - 9.4, 9.9, 9.4 dB
     - 8.2, 8.6, 8.3 dB

Commands:

- Now: ``signoff sim signoff/mixer.toml conversion --corner tt`` (and
  ``ss_cold``, ``ff_hot``), ``signoff sim signoff/mixer.toml s11 --corner
  tt,ss_cold,ff_hot``, ``signoff sim signoff/mixer.toml power --corner tt``,
  each with ``--samples 0``.
- First cut: the same commands on ``build/base/mixer_base.toml``, and
  ``noise`` with them.
- Noise figure now: ``signoff sim build/scratch/scratch.toml noise_l1
  --corner tt,ss_cold,ff_hot --samples 0``, a copy of the first cut's
  ``noise`` deck in which the degeneration contributors are named
  ``r.xdut.xcore.xgm.rdp`` and ``rdn``. That deck summed the contributors of
  the transconductor and loads by device name. The ``noise`` deck has since
  been changed to count every device of the core, which the extracted core
  needs, so its estimate is higher than these figures.

The start-up run still calibrates (``signoff sim signoff/mixer.toml startup
--corner tt --samples 0``, and ``ss_cold``, ``ff_hot``). These runs carry no
mismatch, so the offset before the search is only 0.66 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles
     - Offset after
     - Gain after
     - Mute depth
   * - tt
     - 10
     - 0.66 mV
     - 13.31 dB
     - 47.2 dB
   * - ss_cold
     - 10
     - 0.65 mV
     - 13.39 dB
     - 45.0 dB
   * - ff_hot
     - 10
     - 0.66 mV
     - 12.04 dB
     - 49.4 dB

Bias and trim
-------------

From an operating point with the LO at balance, and the IF common mode as
the average of v(if_p) over 150 to 200 ns with the LO running (scratch
deck ``build/scratch/op.sp`` through ``signoff sim build/scratch/scratch.toml
op --corner ss_cold --samples 0``, and ``ff_hot``, ``tt``). The DAC step is
the unit current of the reference times the differential impedance at the
IF at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - IF common mode
     - DAC unit
     - Differential IF impedance
     - DAC step
   * - tt
     - 1.24 V
     - 2.19 uA
     - 573 ohm
     - 1.26 mV
   * - ss_cold
     - 1.00 V
     - 2.03 uA
     - 599 ohm
     - 1.21 mV
   * - ff_hot
     - 1.48 V
     - 2.36 uA
     - 534 ohm
     - 1.26 mV

The DAC was not changed. Its 63 units span at least +/-38 mV at the three
corners, against an untrimmed offset sigma of at most 8 mV.
