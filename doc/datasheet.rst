kettlemixer datasheet
=====================

kettlemixer is a double-balanced Gilbert down-conversion mixer for 900 MHz
on SKY130. A MIM capacitor from gate to source sets the effective fT of the
RF pair near 1.2 GHz, and a series resistor and coil in each source
(RL degeneration) linearise it. The LO quad is AC coupled and the loads are
res_high_po resistors. A 6-bit current DAC at the loads, set at start-up
by a SAR, trims the differential IF offset while the RF port is muted.

The figures below are simulations of the transistor schematic with
estimated wire loads (no layout yet), from the ``signoff run
signoff/mixer.toml`` of ``.ci/run`` on 2026-12-25, except where a line says
otherwise. They are not measurements.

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
figure                                      tt         ss_cold    ff_hot     limit
==========================================  =========  =========  =========  ===============
conversion gain (dB)                        9.94       9.92       8.99       at least 8
input P1dB (dBm)                            -10.4      -11.2      -9.7       at least -21
S11 at 900 MHz (dB)                         -18.3      -14.9      -19.8      at most -10
SSB noise figure, an estimate (dB)          9.4        9.9        9.4        at most 12
power (mW)                                  4.91       4.35       5.45       at most 8 (tt)
comparator offset sigma, 30 draws (mV)      0.96                             at most 2 (tt)
==========================================  =========  =========  =========  ===============

Power at ss_cold and ff_hot comes from ``signoff sim signoff/mixer.toml
power --corner ss_cold,ff_hot`` on the same day, because the power row
holds at tt only. Without mismatch the comparator bench found an offset
within one search step (2.4 uV) of zero at all three corners.

Conversion gain is the voltage gain from the terminals of the matched RF
port to the differential IF. The input power is the available power of the
100 ohm source. The noise figure is an estimate from ``.noise`` of the RF
pair with its match and coils and of the loads, with the quad at balance
and ideal commutation. ngspice has no periodic noise analysis.

.. image:: conversion.png

.. image:: s11.png

Start-up calibration
--------------------

The ``startup`` bench runs the whole circuit with the SAR through d_cosim,
a supply ramp and a -40 dBm RF tone throughout. Reset is released 10 ns
after a clock edge at 615 ns.

=========================  ======================  ======================  ======================
figure                     tt (draw 1, 2)          ss_cold (draw 1, 2)     ff_hot (draw 1, 2)
=========================  ======================  ======================  ======================
offset before (mV)         -8.76, 0.88             -9.27, 0.96             -8.04, 0.78
offset after (mV)          0.23, 0.88              0.82, 0.97              0.90, 0.78
cycles to ``done``         10, 10                  10, 10                  10, 10
mute depth (dB)            40.8, 41.3              38.5, 39.2              43.1, 43.2
gain after ``done`` (dB)   9.97, 9.85              9.95, 9.83              9.04, 8.91
=========================  ======================  ======================  ======================

The offset before calibration and the muted tone come from a coherent
record 50 ns after the release, where the search still holds code 32 with
the mute on and has not clocked the comparator. The mute depth compares
that tone with the tone after ``done``. Gain and offset after calibration
come from a record 60 ns after ``done``.

The SAR holds ``mute`` and code 32 while ``rst_n`` is low. After the
release it waits two cycles in the synchroniser and one for the IF to
settle, then decides one bit a cycle from bit 5 to bit 0, and sets
``done`` and clears ``mute`` on the tenth rising edge. The comparator clock
stops after ``done``.

Not yet characterised
---------------------

The Verilog-A model, IIP3, the calibration over 200 mismatch draws, the
logic flow and the layout are not built. They are listed in
``signoff/pending``.
