Verilog-A model
===============

``model/mixer.va`` describes the mixer at its pins, with the same ports as
the ``mixer`` subcircuit less ``iref``. It is continuous-time, so OpenVAF
compiles it without the event functions that give wrong results there.
``make model`` builds ``build/model/mixer.osdi``, which a deck loads with
``pre_osdi``.

Equations
---------

The port is a 100 ohm differential resistor. With the RF voltage v at its
terminals, the LO pin voltage normalised to its 0.6 V peak (``lo``) and the
mute level m between 0 and 1, the differential IF current is

    i_if = 2 lo gc (p v - c3 (p v)^3) + i_offset - sum_k w_k (b_k - b_k,32)

where p = 1 - m (1 - 10^(-mute_db/20)) scales the port ahead of the
transconductor as the shunts and the gate switch do, and the b_k are the
trim bits. A product with 2 cos(w_LO t) puts gc v at 45 MHz, so ``gc`` is
the IF current per port volt, both peak. The current flows into a
differential ``r_if`` with ``c_if`` across it, with the common mode at
``v_cm``. The offset and the group weights are written relative to code 32,
the code that reset holds.

The comparator tracks ``v(if_p) - v(if_n) + ripple * lo - v_os`` while
``comp_clk`` is low and holds it from the rising edge, where the latch
decides. ``comp`` is a tanh of the held value, so it is at a rail for any
input over 10 uV. The SAR reads it on the next rising ``clk`` edge, before
``comp_clk`` falls again, as the transistor comparator's SR latch holds it.

Fit
---

The ``model`` bench fits every parameter on the whole mixer with the
extracted core, through the core's pins, at the corner of the run.

=================  =====================================================================
parameter          run
=================  =====================================================================
gc                 ``benches/model/transconductance.sp``: -40 dBm at the port, LO running, ``if_p`` and ``if_n`` held at their operating point through 1 mohm; the 45 MHz current in the hold sources over the port's 900 MHz tone
r_if, c_if         ``benches/loop.sp``: a differential 67.5 MHz current of 10 uA into the IF with the mute on; the 2 kohm and 1 pF of the next stage are taken out of the admittance
v_cm, i_offset     ``benches/loop.sp``: IF DC with the mute on
mute_db            ``benches/loop.sp``: the 45 MHz IF tone of a -40 dBm input with the mute on, against the tone after the mute is released
ripple             ``benches/loop.sp``: the 855 MHz component between the comparator's inputs, after its RC filter, with the mute on
c3                 ``benches/model/intermod.sp``: 900 and 915 MHz at -37 and -32 dBm a tone, read at the loaded IF
=================  =====================================================================

The two-tone for c3 runs at 900 and 915 MHz because the tones, the LO and
every IF product then repeat in 66.7 ns, a third of the record that the
900 and 905 MHz pair needs. The fundamentals sit at 45 and 60 MHz and the
IM3 products at 30 and 75 MHz, so the IF pole weights them differently. The
fit divides that out with the fitted IF impedance before it solves
IM3 = 3/4 c3 A^3, and keeps the larger c3 of the two levels. A is the
terminal amplitude of the available power at a matched port, so the model
gives the IIP3 in available power as the transistor two-tone does. Each
level must have its IM3 at least 20 dB over a single-tone run at the same
level, the IM3 slope must be 3 within 0.5, and the highest level must stay
15 dB under the fitted model's P1dB, or the bench fails.

The model's gain at -40 dBm is then compared with a separate transistor
run of the whole mixer at -40 dBm (``benches/model/gain.sp``), which no
parameter is fitted to. The model runs the conversion bench's stimulus and
the 900 and 905 MHz two-tone of ``make two_tone`` at the same levels,
which give ``gain_error_db``, ``iip3_dbm`` and ``im3_slope``.

Limits of the model
-------------------

- The LO is taken from the pin voltage, so the model holds for the bench's
  0.6 V peak sine only. The quad's switching is inside ``gc``.
- A single pole describes the IF. It is fitted at 67.5 MHz, and the gain
  at 45 MHz agrees with the transistors within 0.1 dB.
- The comparator's RC filter is not in the model. The filter settles in
  about 2.5 ns, well inside the 25 ns before each decision, and the
  ripple is read after it. The muted 45 MHz leak reaches the model's
  comparator without the filter's 2 dB of loss, which errs on the side of
  a larger residual.
- The ripple is read on the nominal core, where only layout asymmetry
  makes it. The calibration bench reads it again on a mismatched instance.
- Noise is not modelled.
