kettlemixer datasheet
=====================

kettlemixer is a double-balanced Gilbert down-conversion mixer for 900 MHz
on SKY130. A MIM capacitor from gate to source sets the effective fT of the
RF pair near 1.9 GHz at tt, and a series resistor and coil in each source
(RL degeneration) linearise it. The LO quad is AC coupled and the loads are
res_high_po resistors. A 6-bit current DAC at the loads, set at start-up
by a SAR, trims the differential IF offset while the RF port is muted.

The core (transconductor, quad, loads, tail bias and trim DAC) is drawn,
and every figure below is simulated with its extracted layout
(capacitance only), unless a line says otherwise. The match, the
degeneration coils, the mute and the comparator stay schematic. The
figures come from the sign-off run of 2026-12-25, ``make signoff`` at
commit 109ef18, which runs ``signoff run`` on ``signoff/mixer.toml`` and
``signoff/mixer_core.toml``. They are simulations, not measurements.

Ports
-----

=================  =========  ==========================================================
port               direction  function
=================  =========  ==========================================================
rf_p, rf_n         in         RF port, matched to 100 ohm differential, 0 V DC
lo_p, lo_n         in         LO, AC coupled, 0.6 V peak differential through 50 ohm a side
if_p, if_n         out        IF, DC coupled, for a 2 kohm and 1 pF differential load
iref               in         100 uA reference current into an NMOS diode
mute               in         high shorts the RF port nodes and the RF gates
trim0 .. trim5     in         DAC code, offset binary; a higher code lowers v(if_p) - v(if_n)
comp_clk           in         comparator evaluates while high
comp               out        1 when if_p was above if_n at the last evaluation
vdd, vss           supply     1.62 V to 1.98 V, single ground
=================  =========  ==========================================================

Operating conditions are 1.62 V to 1.98 V and -20 C to 85 C. The corners
simulated are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C) and
ff_hot (1.98 V, 85 C, low R and C).

Performance
-----------

==========================================  =========  =========  =========  ===============
figure (extracted core)                     tt         ss_cold    ff_hot     limit
==========================================  =========  =========  =========  ===============
conversion gain (dB)                        12.79      12.60      11.97      at least 8
input P1dB (dBm)                            -14.2      -14.7      -13.3      at least -21
S11 at 900 MHz (dB)                         -17.8      -12.9      -24.9      at most -10
SSB noise figure, an upper bound (dB)       12.9       13.5       12.9       at most 12 (stretch)
power (mW)                                  4.91                             at most 8 (tt)
comparator offset sigma, 30 draws (mV)      1.01       0.96       1.09       at most 2
==========================================  =========  =========  =========  ===============

The core's own configuration gives the same conversion gain on the
extracted core (``core_conversion_gain``, 11.97 dB worst at ff_hot). Two
crossings of the ranges are held as rows as well: ss devices at 85 C,
1.62 V and high resistors give 10.70 dB, -15.4 dBm and an S11 of -12.3 dB
(S11 from ``make crossings``), and ff devices at 85 C, 1.62 V and low
resistors give 11.79 dB. Every crossing is in
``doc/crossings.rst``.

Conversion gain is the voltage gain from the terminals of the matched RF
port to the differential IF. The input power is the available power of the
100 ohm source. On the schematic before the core was drawn the gain was
13.33, 13.41 and 12.06 dB, so the drawn core costs 0.1 to 0.8 dB.

The noise figure is an estimate from ``.noise`` with the quad at balance
and ideal commutation, because ngspice has no periodic noise analysis. It
counts every device of the core: the RF stage is read at the drain nets
and the loads' term is the whole noise at the IF pins, so the quad's noise
at balance is counted in full. It is therefore an upper bound, and it misses
the stretch row of 12 dB. The same estimate over the transconductor and
loads alone gave 8.2 to 8.6 dB on the schematic.

.. image:: conversion.png

.. image:: s11.png

Two tones
---------

``make two_tone`` runs the whole mixer with the extracted core and two equal
tones at 900 and 905 MHz, at -37 and -32 dBm a tone, which lie at least
15 dB under P1dB at every corner. Each level has a coherent 200 ns record
after settling, and the run uses a reltol of 1e-5 with a 5 ps step. A
single-tone run at the same levels gives the floor at the IM3 bins (40 and
55 MHz). IIP3 is taken from the weaker fundamental and the stronger IM3
product. The table comes from ``make two_tone`` on 2026-12-25 at commit
109ef18 (18 to 20 minutes a corner, three corners side by side).

=========  ==============  ==============  =========  ==========================
corner     IIP3 at -37     IIP3 at -32     IM3 slope  IM3 over the floor at -37
=========  ==============  ==============  =========  ==========================
tt         -4.92 dBm       -4.70 dBm       2.91       29.8 dB
ss_cold    -4.95 dBm       -4.86 dBm       2.96       33.8 dB
ff_hot     -4.62 dBm       -4.28 dBm       2.86       29.4 dB
=========  ==============  ==============  =========  ==========================

The model's IIP3 will join this table once the model is built.

Trim DAC
--------

The ``trim`` bench solves the whole mixer at DC with the LO at balance, at
code 32 and with each binary group toggled, on 30 mismatch draws a corner.
The balance offset stands for the untrimmed offset, and the six group
weights give the mean step, the worst major-carry error and the margin of
the DAC's range over the offset.

=====================================  ========  ========  ========  ================
figure (30 draws)                      tt        ss_cold   ff_hot    project row
=====================================  ========  ========  ========  ================
balance offset sigma (mV)              6.86      7.31      6.27
mean step, largest (mV)                1.44      1.39      1.44      at most 1.5
major-carry error, worst (steps)       0.27      0.31      0.25      at most 0.5
range margin over the offset (mV)      27.7      24.8      29.4      at least 5
=====================================  ========  ========  ========  ================

Start-up calibration
--------------------

The ``startup`` bench runs the whole circuit with the SAR through d_cosim,
a supply ramp and a -40 dBm RF tone throughout, on two mismatch draws a
corner. Reset is released 10 ns after a clock edge at 615 ns.

=========================  ======================  ======================  ======================
figure                     tt (draw 1, 2)          ss_cold (draw 1, 2)     ff_hot (draw 1, 2)
=========================  ======================  ======================  ======================
balance offset (mV)        6.10, 2.51              6.53, 2.14              5.54, 2.72
offset before (mV)         5.51, 6.71              5.91, 7.21              5.04, 6.06
offset after (mV)          1.82, 1.21              1.08, 0.49              1.32, 0.61
cycles to ``done``         10, 10                  10, 10                  10, 10
mute depth (dB)            46.4, 46.7              44.1, 44.5              49.0, 49.0
gain after ``done`` (dB)   12.75, 12.85            12.57, 12.62            11.95, 12.04
=========================  ======================  ======================  ======================

The balance offset is an operating point at code 32 with the LO at balance,
solved before the transient on the same draw. The offset before
calibration and the muted tone come from a coherent record 50 ns after the
release, where the search still holds code 32 with the mute on and has not
clocked the comparator. The two estimates of the untrimmed offset differ by
0.5 to 5.1 mV, in either direction, so the balance offset is an estimate of
the offset with the LO running and not a bound on it. The mute depth
compares the muted tone with the tone after ``done``. Gain and offset after
calibration come from a record 60 ns after ``done``.

The SAR holds ``mute`` and code 32 while ``rst_n`` is low. After the
release it waits two cycles in the synchroniser and one for the IF to
settle, then decides one bit a cycle from bit 5 to bit 0, and sets
``done`` and clears ``mute`` on the tenth rising edge. The comparator clock
stops after ``done``.

Layout
------

.. image:: mixer_core.png

The core measures 182.1 um by 254.2 um (46,288 um2). It is DRC-clean in
Magic and in the kit's KLayout deck, and netgen matches it to the
schematic (``signoff run signoff/mixer_core.toml``). The picture is written
by ``layout/mixer_core.py --png``. The floorplan is mirror-symmetric about
a vertical axis, with the RF and tail pins on the bottom edge, the pair,
the quad and the loads above one another on the axis, the LO coupling MIMs
at the sides and the DAC above the loads. The paired nets run in mirrored
channels. The extracted capacitances of the IF, drain, gate, source-node
and LO pairs agree within 1.5%, and those of ``src_p`` and ``src_n`` within
4%, because the bias decoupling MIMs differ between the two sides.

Not yet characterised
---------------------

The Verilog-A model with its IIP3 and gain agreement, the calibration over
200 mismatch draws and the logic's bench are not built. They are listed in
``signoff/pending``.
