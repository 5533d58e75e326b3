kettlemixer datasheet
=====================

kettlemixer is a double-balanced Gilbert down-conversion mixer for 900 MHz
on SKY130. The RF at 900 MHz is mixed with an 855 MHz LO to a 45 MHz IF. A
MIM capacitor from gate to source sets the effective fT of the RF pair near
1.9 GHz at tt, and a series resistor and coil in each source (RL
degeneration) linearise it. The LO quad is AC coupled and the loads are
res_high_po resistors. A 6-bit current DAC at the loads, set at start-up by
a SAR clocked at 20 MHz, trims the differential IF offset while the RF port
is muted.

Three cells are drawn: the core (transconductor, quad, loads, tail bias
and trim DAC), the comparator and the RF mute. Every transistor figure
below is simulated with all three extracted from their layouts
(capacitance only) unless a column says otherwise. The match and the
degeneration coils are lumped models outside the drawn cells. Unless a
line names another run, the figures come from the CI run of 2026-12-26 at
commit 5102205 (``make ci`` on a clean clone), which ran the five
configurations in ``signoff/`` to SIGNOFF PASS. The mixer's figures there
equal those of the release run at ce826c2, except the start-up and
calibration figures, which moved with a shorter simulation step and a
coarser comparator search (``doc/notes/ci_runs.rst``). They are
simulations, not measurements. The plots are drawn by ``python -m
kettlemixer.plots build/signoff/mixer`` from the records of that run, and
the variant's by ``python -m kettlemixer.image_plot``.

Block diagram
-------------

::

   RF port, 100 ohm diff      LO, 0.6 V pk diff, 50 ohm a side        IF to 2 kohm || 1 pF diff
      |                              |                                     ^
   rf_mute -- input_match --gate--> transconductor --drain--> switching_quad --if--> loads
   (shunts,   (L, C, Q 10)           | C_ex, R_deg             (MIM coupled)       |     ^
    gate TG)                    src_p/src_n                                        |  trim_dac <-- trim[5:0]
                              degeneration_coils (Q 10)                            v
                                     |                                  comparator (RC input) --> comp
                                   tail <-- tail_bias <-- iref 100 uA          ^                   |
                                                                           comp_clk                v
                                                                    trim_sar (SystemVerilog, 20 MHz)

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

Operating conditions
--------------------

=========================  ===========================================
condition                  value
=========================  ===========================================
supply                     1.62 V to 1.98 V
temperature                -20 C to 85 C
reference current          100 uA into ``iref``
LO                         855 MHz, 0.6 V peak differential, 50 ohm a side
SAR clock                  20 MHz
IF load                    2 kohm and 1 pF differential
=========================  ===========================================

The corners simulated are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

Performance
-----------

Each cell gives tt, ss_cold and ff_hot in that order. The schematic column
simulates every cell as drawn, without parasitics (``signoff sim signoff/mixer.toml conversion s11 noise power --schematic`` at commit ce826c2 on 2026-12-25). The
extracted column simulates the core, the comparator and the mute extracted
from their layouts, and the model column the Verilog-A model fitted at the
same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - figure
     - schematic
     - extracted
     - model
     - limit
   * - conversion gain (dB)
     - 13.38, 13.54, 12.02
     - 12.56, 12.32, 11.86
     - 12.49, 12.29, 11.77
     - at least 8
   * - input P1dB (dBm)
     - -13.8, -14.7, -13.0
     - -14.3, -14.7, -13.4
     - -14.6, -14.6, -14.2
     - at least -21
   * - IIP3 (dBm)
     -
     - -4.83, -4.83, -4.54
     - -4.72, -4.77, -4.40
     - at least -10
   * - S11 at 900 MHz (dB)
     - -19.0, -17.3, -14.0
     - -16.4, -12.1, -25.7
     -
     - at most -10
   * - SSB noise figure, the specification's estimate (dB)
     - 8.38, 8.70, 8.49
     - 8.83, 9.28, 8.75
     -
     - at most 12 (stretch)
   * - power (mW)
     - 4.89
     - 4.89
     -
     - at most 8 (tt)
   * - comparator offset sigma (mV)
     -
     - 0.60, 0.59, 0.68
     -
     - at most 2
   * - model gain error (dB)
     -
     -
     - -0.07, -0.04, -0.08
     - within 1

The model gain error is the model's gain at -40 dBm less that of a separate
transistor run of the whole mixer at the same corner, to which no parameter
is fitted. The extracted IIP3 is that of ``make two_tone`` (900 and 905 MHz,
at commit ce826c2), and the model's is its own 900 and 905 MHz two-tone at the same
levels. The comparator's sigma is taken over 30 mismatch draws a corner,
beside the extracted core. The core's own configuration gives
11.96 dB worst on the extracted core with the mute and comparator as
schematics (``core_conversion_gain``), from a one-level deck whose gain
agrees with the conversion bench's -40 dBm level within 0.003 dB.

The sign-off corners are joined by a fourth, ``ff_cold_rhigh`` (ff, 1.98 V,
-20 C, high R and C), where the DAC step is largest. Every row without a
corners list holds there too: 13.11 dB of gain, -14.4 dBm of P1dB, an S11
of -12.8 dB, 8.93 dB of noise figure, an IIP3 of -4.56 dBm and a model gain
error of -0.05 dB. Two crossings of the ranges are held as rows as well: ss
devices at 85 C, 1.62 V and high resistors give 10.41 dB, -15.3 dBm and an
S11 of -11.5 dB, and ff devices at 85 C, 1.62 V and low resistors give
11.66 dB. Every crossing is in ``doc/crossings.rst``.

Conversion gain is the voltage gain from the terminals of the matched RF
port to the differential IF. The input power is the available power of the
100 ohm source.

.. image:: conversion.png

.. image:: s11.png

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise figure is an estimate
from ``.noise``, as the specification defines it: the transconductor (with
the match, the coils, R_deg and the gate bias) and the loads (with the DAC),
with the quad at balance and its commutation taken as ideal. The ``noise``
bench sorts ngspice's per-device densities at the drains (900 MHz) and at
the IF pins (45 MHz) and leaves the quad out. A quad device is an
``nfet_01v8_lvt`` with either diffusion terminal on an IF pin, because Magic
writes drain and source in either order, and the bench fails unless the
quad it finds holds 4 x 64 um. With F_tc from the drain densities and
S_load from the IF densities, each less the quad's,
F = 2 (1 + (F_tc - 1) pi^2/8) + S_load / (CG^2 k T R) with R = 100 ohm.

Beside it, and gating nothing, the bench prints a quasi-static average over
one LO period on the schematic core, which counts the quad: at 32 instants
each quad gate is held at its value from a transient with the LO on, and
``.noise`` gives the IF noise and the drain-to-IF transfer there. It leaves
out the finite LO slope and the switch pair's noise folding through the
drain capacitance, so its quad term is on the low side. The balance ceiling
holds the quad at balance for the whole cycle. ``doc/notes/noise_estimate.rst``
gives both methods.

=====================================  ======  ========  ========  ===============
figure (dB)                            tt      ss_cold   ff_hot    ff_cold_rhigh
=====================================  ======  ========  ========  ===============
estimate, extracted cells              8.83    9.28      8.75      8.93
cycle average, schematic core          8.77    8.98      9.06      8.71
balance ceiling, schematic core        10.69   10.91     11.09     10.65
=====================================  ======  ========  ========  ===============

The transfer at the third LO harmonic is 0.16 to 0.21 of the fundamental's,
which puts the fold factor at 1.03 to 1.05 where the estimate takes
pi^2/8 = 1.23, so the estimate errs high by about 0.4 dB.

Model
-----

``model/mixer.va`` is a continuous-time Verilog-A model at the mixer's
pins, compiled by OpenVAF (``doc/notes/model.rst`` gives its equations).
The ``model`` bench fits it at each corner on the whole mixer with the
extracted cells, through the core's pins: the conversion transconductance
into held IF pins, the IF impedance from an injected current, the mute
depth and the LO ripple at the comparator, and the third-order coefficient
from a 900 and 915 MHz two-tone at -37 and -32 dBm a tone read at the
loaded IF. The fitted parameters of the CI run:

=====================================  ============  ============  ============
parameter                              tt            ss_cold       ff_hot
=====================================  ============  ============  ============
``gc``, transconductance (mS)          7.436         6.874         7.383
``c3`` (1/V2)                          19.49         19.70         18.17
``r_if``, IF resistance (ohm)          813           882           730
``c_if``, IF capacitance (fF)          199           193           216
``v_cm``, IF common mode (V)           1.237         1.004         1.477
``mute_db`` (dB)                       43.0          40.9          44.9
``ripple``, nominal core (uV)          5.9           4.8           7.5
fitted two-tone IIP3 (dBm)             -4.77         -4.82         -4.45
fitted two-tone IM3 slope              2.94          2.98          2.90
=====================================  ============  ============  ============

.. image:: intermod.png

Two tones
---------

``make two_tone`` runs the whole mixer with the extracted cells and two equal
tones at 900 and 905 MHz, at -37 and -32 dBm a tone, which lie at least
15 dB under P1dB at every corner. Each level has a coherent 200 ns record
after settling, and the run uses a reltol of 1e-5 with a 5 ps step. A
single-tone run at the same levels gives the floor at the IM3 bins (40 and
55 MHz). IIP3 is taken from the weaker fundamental and the stronger IM3
product. The table comes from ``make two_tone`` on 2026-12-25 at commit
ce826c2 (about 15 minutes a corner, three corners side by side).

=========  ==============  ==============  =========  ==========================
corner     IIP3 at -37     IIP3 at -32     IM3 slope  IM3 over the floor at -37
=========  ==============  ==============  =========  ==========================
tt         -4.83 dBm       -4.61 dBm       2.91       29.5 dB
ss_cold    -4.83 dBm       -4.74 dBm       2.95       33.3 dB
ff_hot     -4.54 dBm       -4.21 dBm       2.86       29.1 dB
=========  ==============  ==============  =========  ==========================

The model's IIP3 from the CI run sits beside it:

=========  ==============  ==============  ==========
corner     extracted       model           difference
=========  ==============  ==============  ==========
tt         -4.83           -4.72           +0.11
ss_cold    -4.83           -4.77           +0.07
ff_hot     -4.54           -4.40           +0.14
=========  ==============  ==============  ==========

The model is fitted at 900 and 915 MHz and run at 900 and 905 MHz, so the
table compares it with a two-tone that it was not fitted to.

Trim DAC
--------

The ``trim`` bench solves the whole mixer at DC with the LO at balance, at
code 32 and with each binary group toggled, on 30 mismatch draws a corner.
The balance offset stands for the untrimmed offset, and the six group
weights give the mean step, the worst major-carry error and the margin of
the DAC's range over the offset.

=====================================  ========  ========  ========  ===============  ================
figure (30 draws)                      tt        ss_cold   ff_hot    ff_cold_rhigh    project row
=====================================  ========  ========  ========  ===============  ================
balance offset sigma (mV)              7.06      7.55      6.43      8.03
mean step, largest (mV)                1.25      1.20      1.26      1.44             at most 1.5
major-carry error, worst (steps)       0.27      0.29      0.24      0.29             at most 0.5
range margin over the offset (mV)      20.7      18.4      22.2      23.9             at least 5
=====================================  ========  ========  ========  ===============  ================

The DAC's reference current is 17.8 uA, so a unit carries 1.78 uA. At
20 uA the step reached 1.65 mV on some draws at ``ff_cold_rhigh``, which is
why that crossing is a corner of ``signoff/mixer.toml``.

Start-up calibration in transistors
-----------------------------------

The ``startup`` bench runs the whole circuit with the SAR through d_cosim,
a supply ramp and a -40 dBm RF tone throughout, on two mismatch draws a
corner. Reset is released 10 ns after a clock edge at 515 ns. d_cosim runs
the SAR under a simulation-only top, ``rtl/trim_sar_cosim.sv``, whose
output prelude in the first 3 ps keeps d_cosim from dropping an output's
first rise; the deck gates the prelude off until 1 ns
(``doc/notes/startup_repeatability.rst``).

=========================  ======================  ======================  ======================
figure                     tt (draw 1, 2)          ss_cold (draw 1, 2)     ff_hot (draw 1, 2)
=========================  ======================  ======================  ======================
balance offset (mV)        -1.60, -0.69            -1.39, -0.68            -1.73, -0.68
offset before (mV)         -3.49, -0.30            -3.68, -0.22            -3.22, -0.36
offset after (mV)          1.54, 0.90              1.24, 0.95              1.76, 0.84
cycles to ``done``         10, 10                  10, 10                  10, 10
mute depth (dB)            43.8, 42.6              41.8, 40.1              45.3, 44.9
gain after ``done`` (dB)   12.54, 12.45            12.22, 12.22            11.84, 11.77
=========================  ======================  ======================  ======================

The balance offset is an operating point at code 32 with the LO at balance,
solved before the transient on the same draw. The offset before
calibration and the muted tone come from a coherent record 50 ns after the
release, where the search still holds code 32 with the mute on and has not
clocked the comparator. The two estimates of the untrimmed offset differ by
0.3 to 2.3 mV in this run, and by up to 5.0 mV in earlier runs on other
draws, in either direction, so the balance offset is an estimate of the
offset with the LO running and not a bound on it. The kit draws mismatch in
netlist order, so these draws changed with the drawn comparator and mute,
and they happen to be small. The mute depth
compares the muted tone with the tone after ``done``. Gain and offset after
calibration come from a record 60 ns after ``done``.

The SAR holds ``mute`` and code 32 while ``rst_n`` is low. After the
release it waits two cycles in the synchroniser and one for the IF to
settle, then decides one bit a cycle from bit 5 to bit 0, and sets
``done`` and clears ``mute`` on the tenth rising edge. The comparator clock
stops after ``done``.

Calibration over 200 draws
--------------------------

The ``calibration`` bench runs at each corner on two mismatch samples. Each
sample measures 16 mismatched mixers in transistors (balance offset and
the six group weights, as the ``trim`` deck does) and 16 comparators at the
IF common mode, then runs 200 seeded draws of the model with the SAR
through d_cosim, from reset to ``done``, with the start-up bench's clock,
reset and -40 dBm tone. Each draw takes its offset and comparator offset
from normal distributions of the measured spreads. Its step comes from the
spread of the instances' steps, and its six group weights spread about that
step by the unit sigma measured with each instance's step divided out, so
its DAC steps are unequal and a scale common to one instance is not counted
as unit mismatch. The
mute leak and the LO ripple come from a loop run on a mismatched mixer of
the same sample. The offset before calibration is the balance estimate
(the offset at code 32 with the LO at balance).

=========================================  ==================  ==================  ==================  ===============
figure (200 draws a sample)                tt (sample 1, 2)    ss_cold (1, 2)      ff_hot (1, 2)       limit
=========================================  ==================  ==================  ==================  ===============
residual offset, worst (mV)                2.65, 2.38          2.42, 2.88          3.22, 2.68          at most 8
search, longest (cycles)                   10, 10              10, 10              10, 10              at most 16
offset before, balance estimate (mV)       19.7, 14.8          21.8, 19.8          17.4, 18.6          (stretch)
mean DAC step (mV)                         1.164, 1.140        1.119, 1.089        1.178, 1.160
=========================================  ==================  ==================  ==================  ===============

The worst residual fell from 5.30 mV in the release run at 5fc39b6 to
3.23 mV at ce826c2, with three changes at once: the comparator's sigma fell from about
1.0 mV to about 0.65 mV, the unit current by 11%, and the draws no longer
pool each instance's scale into the unit spread. It is 3.22 mV since the
comparators' search takes 10 halvings (156 uV steps) in place of 14.

.. image:: offsets.png

Logic
-----

``rtl/trim_sar.sv`` is checked by a self-checking testbench
(``rtl/tb/trim_sar_tb.sv``) around a behavioural loop with an offset,
unequal DAC steps and a comparator offset, over 1,000 seeded draws. Reset
is released on a rising clock edge, 1 ps before and after one and at
random phases, and asserted in mid-search. It reports 0 failures. The
reset test in Icarus leaves 0 outputs unknown.

The stock OpenROAD flow places and routes the SAR on sky130hd at 20 MHz
(``flow/``), with the kit's ss and ff standard-cell views at -40 C and a 5%
derate. Worst setup slack is 2.39 ns, worst hold slack 0.21 ns, and
the detailed router leaves 0 violations. ``doc/notes/trim_sar.rst``
gives the constraints.

Layout
------

Three cells are drawn by gdstk scripts that share the kit's device shapes
in ``layout/devices.py``. Each is DRC-clean in Magic and in the kit's
KLayout deck, and netgen matches it to its schematic, in a configuration of
its own (``signoff/mixer_core.toml``, ``signoff/comparator.toml`` and
``signoff/rf_mute.toml``). Each picture is written by its script with
``--png``.

.. image:: mixer_core.png

The core measures 182.1 um by 253.7 um (46,197 um2). The floorplan is
mirror-symmetric about a vertical axis, with the RF and tail pins on the
bottom edge, the pair, the quad and the loads above one another on the
axis, the LO coupling MIMs at the sides and the DAC above the loads. The
paired nets run in mirrored channels. The extracted capacitances of the IF,
drain, gate, source-node and LO pairs agree within 1.5%, and those of
``src_p`` and ``src_n`` within 4%, because the bias decoupling MIMs differ
between the two sides.

.. image:: comparator.png

The comparator measures 44.6 um by 132.9 um (5,932 um2). It is
mirror-symmetric, with the RC filter at the bottom, the input pair as a
common-centroid array (ABBA over BAAB) with dummies, the latch, precharge
and inverters as mirrored halves, and the SR latch and buffer on the axis at
the top. The extracted capacitances of ``in_p`` and ``in_n``, ``drain_p``
and ``drain_n``, and ``out_p`` and ``out_n`` agree within 0.01%, 0.11% and
0.63% (``doc/notes/comparator_layout.rst``). Its offset in its own
configuration, over the 30 draws at each corner:

=========  ========  ========  =======================
corner     mean      sigma     mean +/- 3 sigma
=========  ========  ========  =======================
tt         +0.06 mV  0.66 mV   -1.91 to +2.03 mV
ss_cold    +0.04 mV  0.61 mV   -1.78 to +1.86 mV
ff_hot     +0.10 mV  0.72 mV   -2.04 to +2.25 mV
=========  ========  ========  =======================

.. image:: rf_mute.png

The mute measures 45.8 um by 60.3 um (2,760 um2). The two 320 um shunts sit
at the port edge, mirrored, and reach the ``rf_p`` and ``rf_n`` pins
through a met4 plate over their drains, and the transmission gate and the
inverter sit on the axis between the gate pins. The drawn shunts add about
74 fF to each port node over the schematic's estimate, and the narrowed
transmission gate couples the two RF gates by 22 fF
(``doc/notes/mute_layout.rst``). S11 in the mute's own configuration is
-16.4, -12.1 and -25.7 dB at tt, ss_cold and ff_hot.

Image-reject quadrature variant
-------------------------------

``mixer_iq`` is a second top for receivers that reject the image in their
baseband. With the LO at 855 MHz the image of the 900 MHz channel lies at
810 MHz, inside the match's bandwidth, so ``mixer`` converts it at full
gain. ``mixer_iq`` keeps the RF port, the match, the coils, the mute, the
transconductor and the tail bias of ``mixer``, and splits the pair's drain
current between two quads driven by I and Q LOs, Q lagging I by 90
degrees. Each quad has its own loads, trim DAC and comparator, and the I and
Q IF outputs go to the user's baseband, which forms I - jQ. Both trim
searches run side by side in ``trim_sar_iq`` at start-up. The core of the
variant is not drawn yet. Its schematic carries, on the nets it shares with
``mixer_core``, the capacitances of ``mixer_core``'s extraction, and the
comparators and the mute are simulated from their layouts
(``doc/notes/mixer_iq.rst``).

::

                                       I LO           IF I to 2 kohm || 1 pF
                                         |                   ^
                                   +-> switching_quad --if_i--> loads_iq --+ trim_dac_iq <-- trim_i[5:0]
                                   |                             |          comparator --> comp_i
   rf_mute -- input_match --> transconductor (drains shared)
                                   |                             |          comparator --> comp_q
                                   +-> switching_quad --if_q--> loads_iq --+ trim_dac_iq <-- trim_q[5:0]
                                         |                   v
                                       Q LO           IF Q to 2 kohm || 1 pF
                   trim_sar_iq (two trim_sar, one clock and reset; mute until both are done)

Four gates share each drain node, so each path conducts in quarter-cycle
windows and carries half the branch current on average. Each load is about
780 ohm a side, 1.8 times the mixer's, with a 1 pF MIM from each IF node to
vdd that holds the common mode against the 1.71 GHz current that the paths
hand back and forth. The DAC units carry 1.7 times less current than the
mixer's, so the step stays near 1 mV at tt with the larger R_eff.

===============================  =========  ==============================================================
port                             direction  function
===============================  =========  ==============================================================
rf_p, rf_n                       in         RF port, matched to 100 ohm differential, 0 V DC
lo_i_p, lo_i_n, lo_q_p, lo_q_n   in         I and Q LO, AC coupled, each 0.6 V peak differential through 50 ohm a side, Q lagging I by 90 degrees
if_i_p, if_i_n, if_q_p, if_q_n   out        I and Q IF, DC coupled, each for a 2 kohm and 1 pF differential load
iref                             in         100 uA reference current into an NMOS diode
mute                             in         high shorts the RF port nodes and the RF gates
trim_i0 .. trim_i5               in         DAC code of the I path, offset binary
trim_q0 .. trim_q5               in         DAC code of the Q path, offset binary
comp_clk                         in         both comparators evaluate while high
comp_i, comp_q                   out        each comparator's decision
vdd, vss                         supply     1.62 V to 1.98 V, single ground
===============================  =========  ==============================================================

The figures of ``mixer_iq`` come from the CI run at commit 5102205 (``make
ci`` on a clean clone), which runs ``signoff/mixer_iq.toml`` to SIGNOFF
PASS. Every row there is the project's own, taken from the budget of the
variant, since the specification names none. Each cell gives tt, ss_cold
and ff_hot in that order. The core is simulated as its schematic with the
wire loads of ``mixer_core``, which read within 0.2 dB of the extracted
core for the mixer's gain and S11 at ss_cold (``make wire_load_check``).

=========================================  ===============================  ======================  =====================
figure                                     tt, ss_cold, ff_hot              row                     bench
=========================================  ===============================  ======================  =====================
conversion gain, I path                    11.44, 11.05, 10.93 dB           at least 8 dB           conversion
conversion gain, Q path                    11.44, 11.05, 10.93 dB           at least 8 dB           conversion
input P1dB, from each path                 -13.9, -14.5, -13.0 dBm          at least -21 dBm        conversion
smallest quad Vds over one LO cycle        512, 297, 752 mV                 (printed)               conversion
S11 at 900 MHz                             -16.5, -12.2, -25.2 dB           at most -10 dB          s11
power                                      4.94 mW at tt                    at most 8 mW            power
gain, P1dB and S11, ss at 85 C, 1.62 V     8.69 dB, -13.9 dBm, -11.7 dB     8 dB, -21 dBm, -10 dB   conversion, s11
image rejection, 2 draws                   55.3 and 44.6, 55.0 and 46.2,    at least 30 dB          image
                                           57.1 and 44.4 dB
gain imbalance, Q over I, 2 draws          -0.026 and -0.093,               within 0.25 dB          image
                                           -0.027 and -0.078,
                                           -0.023 and -0.100 dB
phase error, 2 draws                       -0.07 and +0.12, -0.08 and       within 2 degrees        image
                                           +0.04, -0.08 and +0.13 degree
image rejection, no mismatch               104.1 dB at tt                   at least 30 dB          image
DAC step, largest of 30 draws, I and Q     1.10 and 1.11, 1.08 and 1.09,    at most 1.5 mV          trim
                                           1.08 and 1.09 mV
major-carry error, worst of 30, I and Q    0.20 and 0.22, 0.23 and 0.25,    at most 0.5 step        trim
                                           0.18 and 0.20 step
DAC range over the offset, least of 30     25.4 and 22.5, 24.1 and 21.2,    at least 5 mV           trim
                                           26.0 and 23.3 mV
=========================================  ===============================  ======================  =====================

The balance offsets of the 30 draws lie within -8.8 to +8.0 mV at every
corner.

The start-up run trims both paths in transistors, with ``trim_sar_iq``
through d_cosim, the -40 dBm tone on throughout and the same clock and
reset as the mixer's start-up bench, on two mismatch draws. Its rows hold
at tt in CI, and ``make iq_startup`` runs ss_cold and ff_hot on the same two
samples (at commit 5102205). A CI run at commit 836b284 that held the rows
at all three corners took 1,807 s and 13,249 CPU seconds, over the
30-minute ceiling and the 3.5 core-hour limit, so they went back to tt; its
ss_cold and ff_hot figures equal those of ``make iq_startup``. Every run met
every row:

=====================  =================  =================  =================  ==================
figure, 2 draws        tt (CI)            ss_cold            ff_hot             row
=====================  =================  =================  =================  ==================
offset after, I path   0.11, 1.10 mV      0.15, 1.18 mV      0.04, 1.01 mV      within 8 mV
offset after, Q path   1.49, 1.44 mV      1.42, 1.43 mV      1.53, 1.45 mV      within 8 mV
search                 10, 10 cycles      10, 10 cycles      10, 10 cycles      at most 16 cycles
mute depth, I path     43.9, 42.9 dB      43.0, 41.2 dB      45.3, 45.1 dB      at least 30 dB
mute depth, Q path     43.8, 42.9 dB      42.5, 41.2 dB      45.3, 45.1 dB      at least 30 dB
gain after done, I     11.35, 11.41 dB    10.96, 11.03 dB    10.86, 10.91 dB    (printed)
gain after done, Q     11.32, 11.41 dB    10.93, 11.04 dB    10.82, 10.91 dB    (printed)
=====================  =================  =================  =================  ==================

The image bench runs the whole ``mixer_iq`` with a -40 dBm tone at 900 MHz
and then, in a second transient of the same deck, at 810 MHz, each with a
coherent 22.2 ns record after 240 ns of settling. The baseband's
combination is z = I - jQ, since the Q output leads the I output by 90
degrees at the IF when the RF lies above the LO. The rejection is
|z(900)|^2 over |z(810)|^2, and the post fails unless the IF has stopped
moving over the record before. With no mismatch the two paths are alike and
the rejection is over 90 dB, so the sampled figures are set by the paths'
own mismatch.

.. image:: image.png

The plot is drawn from the records of the first tt draw of that CI run:
the I and Q outputs over the record at 900 MHz, and the spectrum of I - jQ
for the wanted and the image tone.

Both quads share the drain nodes, so each conduction window opens and
closes where an I gate crosses a Q gate. A quadrature error of the bench
LO therefore does not pass straight into the outputs, and the rejection
against it is measured, not computed from the imbalance. ``make
image_quadrature`` runs the image bench at tt with no mismatch and the
bench's Q LO late or scaled:

=====================  =================  ==================  =================  ===============
bench error            if read as the     image rejection     gain imbalance     phase error
                       paths' imbalance
=====================  =================  ==================  =================  ===============
none                   (no image)         104.1 dB            0.000 dB           0.00 degree
Q late by 0.5 degree   47.2 dB            54.5 dB             -0.004 dB          0.20 degree
Q late by 1 degree     41.2 dB            48.5 dB             -0.007 dB          0.40 degree
Q late by 2 degrees    35.2 dB            42.5 dB             -0.015 dB          0.79 degree
Q amplitude +1%        46.1 dB            47.3 dB             0.070 dB           0.01 degree
Q amplitude +0.25 dB   36.8 dB            38.1 dB             0.204 dB           0.02 degree
=====================  =================  ==================  =================  ===============

A Q LO late by d leaves about 0.4 d of phase error between the outputs,
so the rejection is about 7 dB better than the imbalance formula gives for
the bench error, while about 80% of an amplitude error passes into gain
imbalance. The table comes from ``make image_quadrature`` at commit
5102205, on a tt draw with no mismatch.

The logic of both paths, ``rtl/trim_sar_iq.sv``, is two ``trim_sar``
instances on one clock and reset. ``mute`` holds until both searches are
done, ``done`` rises when both are, and the comparator clocks are ORed, so
that a search started a cycle late still gets its six evaluations. Its
testbench (two loops with different offsets, unequal DAC steps and
comparator offsets, reset released on and beside a clock edge and in
mid-search) reports 0 failures, and the reset test leaves 0 outputs
unknown. The stock flow routes it with 0 violations, 2.15 ns of setup
slack and 0.20 ns of hold slack. The planted fault ``q_lo_swapped``, the Q
quad's LO pins swapped, is caught by the image row with no mismatch, where
the rejection reads -107.0 dB.
