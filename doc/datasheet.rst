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

The core (transconductor, quad, loads, tail bias and trim DAC) is drawn,
and every transistor figure below is simulated with its extracted layout
(capacitance only) unless a column says otherwise. The match, the
degeneration coils, the mute and the comparator stay schematic. Unless a
line names another run, the figures come from the release run of
2026-12-25 at commit 5fc39b6, ``signoff run --release`` on
``signoff/mixer.toml`` and ``signoff/mixer_core.toml``. They are
simulations, not measurements. The plots are drawn by ``python -m
kettlemixer.plots build/signoff/mixer`` from the records of that run.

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
simulates the core's netlist as drawn, without parasitics (``signoff sim
... --schematic`` on 2026-12-25 at commit 64c044d). The extracted column
simulates the core extracted from its layout, and the model column the
Verilog-A model fitted at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - figure
     - schematic
     - extracted
     - model
     - limit
   * - conversion gain (dB)
     - 13.41, 13.46, 12.17
     - 12.79, 12.60, 11.97
     - 12.71, 12.55, 11.89
     - at least 8
   * - input P1dB (dBm)
     - -13.9, -14.7, -13.0
     - -14.2, -14.7, -13.3
     - -14.6, -14.7, -14.3
     - at least -21
   * - IIP3 (dBm)
     -
     - -4.92, -4.95, -4.62
     - -4.79, -4.86, -4.45
     - at least -10
   * - S11 at 900 MHz (dB)
     - -20.4, -16.5, -15.5
     - -17.8, -12.9, -24.9
     -
     - at most -10
   * - SSB noise figure, upper bound (dB)
     - 12.5, 12.9, 12.7
     - 12.9, 13.5, 12.9
     -
     - at most 12 (stretch)
   * - power (mW)
     - 4.91
     - 4.91
     -
     - at most 8 (tt)
   * - comparator offset sigma (mV)
     -
     - 1.00, 0.96, 1.08
     -
     - at most 2
   * - model gain error (dB)
     -
     -
     - -0.08, -0.05, -0.08
     - within 1

The model gain error is the model's gain at -40 dBm less that of a separate
transistor run of the whole mixer at the same corner, to which no parameter
is fitted. The extracted IIP3 is that of ``make two_tone`` (900 and 905 MHz,
2026-12-25 at commit 109ef18), and the model's is its own 900 and
905 MHz two-tone at the same levels. The comparator's sigma is taken over 30 mismatch draws a corner.
The core's own configuration gives the same conversion gain on the
extracted core (``core_conversion_gain``, 11.97 dB worst).

Two crossings of the ranges are held as rows as well: ss devices at 85 C,
1.62 V and high resistors give 10.70 dB, -15.4 dBm and an S11 of
-12.3 dB, and ff devices at 85 C, 1.62 V and low resistors give
11.79 dB. Every crossing is in ``doc/crossings.rst``.

Conversion gain is the voltage gain from the terminals of the matched RF
port to the differential IF. The input power is the available power of the
100 ohm source. The noise figure is an estimate from ``.noise`` with the
quad at balance and ideal commutation, because ngspice has no periodic
noise analysis. It counts every device of the core: the RF stage is read at
the drain nets and the loads' term is the whole noise at the IF pins, so
the quad's noise at balance is counted in full. It is therefore an upper
bound, and it misses the stretch row of 12 dB at every corner.

.. image:: conversion.png

.. image:: s11.png

Model
-----

``model/mixer.va`` is a continuous-time Verilog-A model at the mixer's
pins, compiled by OpenVAF (``doc/notes/model.rst`` gives its equations).
The ``model`` bench fits it at each corner on the whole mixer with the
extracted core, through the core's pins: the conversion transconductance
into held IF pins, the IF impedance from an injected current, the mute
depth and the LO ripple at the comparator, and the third-order coefficient
from a 900 and 915 MHz two-tone at -37 and -32 dBm a tone read at the
loaded IF. The fitted parameters of the release run:

=====================================  ============  ============  ============
parameter                              tt            ss_cold       ff_hot
=====================================  ============  ============  ============
``gc``, transconductance (mS)          7.596         7.064         7.443
``c3`` (1/V2)                          19.83         20.14         18.36
``r_if``, IF resistance (ohm)          818           885           735
``c_if``, IF capacitance (fF)          203           199           216
``v_cm``, IF common mode (V)           1.234         1.002         1.474
``mute_db`` (dB)                       46.9          44.8          49.0
``ripple``, nominal core (uV)          7.1           5.6           9.2
fitted two-tone IIP3 (dBm)             -4.84         -4.92         -4.49
fitted two-tone IM3 slope              2.95          2.99          2.91
=====================================  ============  ============  ============

.. image:: intermod.png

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

The model's IIP3 from the release run sits beside it:

=========  ==============  ==============  ==========
corner     extracted       model           difference
=========  ==============  ==============  ==========
tt         -4.92           -4.79           +0.13
ss_cold    -4.95           -4.86           +0.09
ff_hot     -4.62           -4.45           +0.17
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

=====================================  ========  ========  ========  ================
figure (30 draws)                      tt        ss_cold   ff_hot    project row
=====================================  ========  ========  ========  ================
balance offset sigma (mV)              6.86      7.31      6.27
mean step, largest (mV)                1.44      1.39      1.44      at most 1.5
major-carry error, worst (steps)       0.27      0.31      0.24      at most 0.5
range margin over the offset (mV)      27.7      24.8      29.4      at least 5
=====================================  ========  ========  ========  ================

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
balance offset (mV)        6.10, 2.51              6.53, 2.14              5.54, 2.72
offset before (mV)         5.50, 6.70              5.89, 7.19              5.03, 6.05
offset after (mV)          0.53, 1.21              1.09, 0.49              1.32, 0.61
cycles to ``done``         10, 10                  10, 10                  10, 10
mute depth (dB)            46.4, 46.7              43.8, 44.2              49.1, 49.1
gain after ``done`` (dB)   12.75, 12.85            12.56, 12.62            11.95, 12.04
=========================  ======================  ======================  ======================

The balance offset is an operating point at code 32 with the LO at balance,
solved before the transient on the same draw. The offset before
calibration and the muted tone come from a coherent record 50 ns after the
release, where the search still holds code 32 with the mute on and has not
clocked the comparator. The two estimates of the untrimmed offset differ by
0.5 to 5.0 mV, in either direction, so the balance offset is an estimate of
the offset with the LO running and not a bound on it. The mute depth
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
from normal distributions of the measured spreads, and its six group
weights from the measured unit spread, so its DAC steps are unequal. The
mute leak and the LO ripple come from a loop run on a mismatched mixer of
the same sample. The offset before calibration is the balance estimate
(the offset at code 32 with the LO at balance).

=========================================  ==================  ==================  ==================  ===============
figure (200 draws a sample)                tt (sample 1, 2)    ss_cold (1, 2)      ff_hot (1, 2)       limit
=========================================  ==================  ==================  ==================  ===============
residual offset, worst (mV)                4.47, 3.34          3.30, 3.10          5.30, 5.05          at most 8
search, longest (cycles)                   10, 10              10, 10              10, 10              at most 16
offset before, balance estimate (mV)       13.7, 19.3          13.4, 20.9          11.3, 18.7          (stretch)
mean DAC step (mV)                         1.257, 1.265        1.200, 1.207        1.274, 1.280
=========================================  ==================  ==================  ==================  ===============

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

