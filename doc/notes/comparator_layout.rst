Drawn comparator
================

The comparator is drawn mirror-symmetric about a vertical axis, with the p
side on the left. Its rows leave on met2 tracks to met3 spines in a channel
on each side, as in the core. Every row that holds one device of a pair is
drawn as a left half and copied as its mirror image, so the two halves of the
latch are equal to the grid. The right channel is the mirror image of the
left with each net swapped for its partner.

Floorplan
---------

From the bottom up:

- The RC filter. The two MIMs sit side by side under the column, and each
  bar runs out under its MIM from the MIM's met4 tab to the IF pin below the
  ring. ``in_p`` and ``in_n`` come down their spines onto the top plates, so
  no spine crosses a plate.
- The tail device on the axis (two fingers).
- The input array, ABBA over BAAB, one finger for each unit and a dummy unit
  at each end of both rows. The two rows take their tracks in opposite
  orders, so each net of a pair holds each track place once.
- The crossings of ``out_p`` and ``out_n`` on met4, in a gap between two vss
  taps.
- The latch NMOS, the latch PMOS, the precharge row (which also holds the
  inverters' PMOS) and the inverters' NMOS, each as two mirrored halves.
- The SR latch and the output buffer on the axis, with their own spines for
  ``q``, ``qb`` and ``comp`` inside the column.

A p-tap ring on vss surrounds the block. ``comp_clk``, ``vdd`` and ``comp``
leave at the top on met3, ``if_p`` and ``if_n`` at the bottom. The block is
44.6 um by 132.9 um (5,932 um2).

The schematic lost its wire loads. Each filter bar is one
``sky130_fd_pr__res_high_po_0p69`` of l = 9.5, the name that Magic writes for
the drawn bar. Its 390 ohm head and 9.5 um at 491 ohm/um give 5.06 kohm,
against 4.99 kohm with the generic model, so the 64 MHz pole holds and no size
was changed.

Paired nets
-----------

Total extracted capacitance of each net, couplings included (the layout
with 16 um2 input units, ``build/signoff/comparator/netlists/comparator.spice``):

==================  ==========  ==========  ============
pair                p side      n side      difference
==================  ==========  ==========  ============
in_p, in_n          47.19 fF    47.18 fF    +0.01%
drain_p, drain_n    34.64 fF    34.68 fF    -0.11%
out_p, out_n        26.69 fF    26.53 fF    +0.63%
==================  ==========  ==========  ============

The rest on the latch nodes comes from the two crossings, which lie at two
heights. ``set`` and ``reset`` differ by 7%, because ``qb`` alone drives the
buffer.

Design failures
---------------

Implant gaps at the axis
   The first DRC run found nsdm.1 and psdm.1 errors. The tap implants of two
   mirrored halves ended 0.15 um apart at the axis, and the n-tap implants of
   two n-well rows that abut ended 0.11 um apart. Both gaps are now filled
   with implant, and the n-wells of mirrored PMOS halves are joined across
   the axis.

Crossings beside a vdd tap
   With the crossings between the latch NMOS and PMOS rows, ``out_p`` and
   ``out_n`` agreed in total but differed by 2.4% in capacitance to vss. The
   lower wire ran beside the NMOS row's vss tap and the upper one beside the
   PMOS row's vdd tap. The crossings now lie between the input array and
   the latch NMOS, where both neighbours are vss taps.

MIM plate near the spines
   When the filter moved under the column (from 7,224 um2 to 5,129 um2), the
   end of the ``in_p`` spine came within 0.46 um of the MIM's bottom plate
   (capm.2b in KLayout, 1.2 um; capm.11 in Magic, 1.34 um). The MIMs were
   moved 1.5 um lower.

Latch gain lost to coupling
   At ff_hot the drawn comparator gave an offset sigma of 1.28 mV (seed 1)
   and 1.61 mV (seed 2), against 1.14 mV for the schematic. A 20 mV source in
   series with the gates of the ``out_p`` side's latch NMOS moved the offset
   by 4.41 mV on the extracted netlist and by 3.67 mV on the schematic, so the
   gain ahead of the latch had fallen from 5.4 to 4.5. Deleting the 6.6 fF
   between ``out_p`` and ``out_n`` brought the shift back to 3.79 mV, and so
   did deleting the 5.9 fF from each latch node to the opposite drain node.
   The ``out_p`` and ``out_n`` spines had been adjacent in the channel, with
   the drain spine next to them, and the two met4 crossings ran 0.3 um apart.
   A vss or vdd spine now runs between any two latch or drain spines, the
   crossings are 1.2 um apart, and ``set``'s track lies between the
   precharge tracks of ``out_n`` and ``drain_p``. The couplings fell to
   2.3 fF each, and the shift to 3.98 mV (a gain of 5.0).

Offset spread at ff_hot
   With the first drawing's sizes (8 um2 input units, latch NMOS W 4) the
   comparator missed the ``comparator_drawn_mean`` row at ff_hot: mean
   +0.49 mV and sigma 1.17 mV over the row's 30 samples, +4.00 mV at three
   sigma against 3.6 mV. The systematic part is small: with ten halvings and
   no mismatch the offset is +0.18 mV on the drawn comparator and -0.02 mV on
   the schematic. Over 100 samples at ff_hot the sigma was 1.22 mV. Doubling
   the latch NMOS to W 8 brought that to 1.15 mV (1.29 mV on the row's 30
   samples, so the row still missed). Doubling the input units as well, to
   W 16 L 1, brought it to 0.73 mV, because the lower current density raises
   the pair's gm/ID from about 9.8 to 12.5, which raises the gain ahead of
   the latch, beside halving the pair's own variance. The block grew from
   5,218 um2 to 5,932 um2, and the input capacitance doubled behind the
   filter's 5 kohm.

Metastable evaluation at ss_cold
   One of the 90 runs of the first sign-off (ss_cold, sample 12) gave no
   value, because ``comp`` changed during precharge. At the fifth trial, at
   -0.625 mV, both latch nodes stayed near 0.6 V for the whole 25 ns
   evaluation (0.59 V and 0.63 V at 30 ns), so ``set`` and ``reset`` both
   went high, the NOR latch held both outputs low, and ``comp`` flipped when
   precharge released them. The trial sat on the flip point. The bench now
   takes such a trial as the result, with a note in the log, because an
   undecided latch places the flip point far more closely than a bin. In
   the SAR such a decision costs at most one step, which the residual budget
   already counts.

Runs
----

Offsets over the 30 fixed-seed mismatch samples of the rows (comparator
bench, seven halvings, drawn comparator beside the core's schematic). The
first three rows are from the first layout before the coupling fix, the next
three from its sign-off run, and the last three from the sign-off run of the
final sizes in ``build/signoff/comparator/``.

=============================================  =======  ========  ========  ==================
run                                            samples  mean      sigma     mean +/- 3 sigma
=============================================  =======  ========  ========  ==================
tt, first layout                               30       +0.08 mV  1.16 mV   -3.40 to +3.57 mV
ss_cold, first layout                          30       +0.05 mV  1.05 mV   -3.09 to +3.20 mV
ff_hot, first layout                           30       +0.48 mV  1.28 mV   -3.36 to +4.32 mV
tt, first sign-off                             30       +0.35 mV  1.04 mV   -2.78 to +3.48 mV
ss_cold, first sign-off                        29       +0.25 mV  0.92 mV   -2.52 to +3.02 mV
ff_hot, first sign-off                         30       +0.49 mV  1.17 mV   -3.02 to +4.00 mV
tt, final sign-off                             30       +0.06 mV  0.66 mV   -1.91 to +2.03 mV
ss_cold, final sign-off                        30       +0.04 mV  0.61 mV   -1.78 to +1.86 mV
ff_hot, final sign-off                         30       +0.10 mV  0.72 mV   -2.04 to +2.25 mV
=============================================  =======  ========  ========  ==================

The final sign-off run ended in SIGNOFF PASS in 1 min 13 s of wall time and
8 min 24 s of CPU on 8 cores, with DRC (Magic and KLayout), LVS and extraction
clean and the planted filter via caught by LVS.

With one n-side input unit left undrawn (the planted unit fault), the first
drawing showed +3.91 mV of offset at tt with no mismatch, against +0.16 mV as
drawn.
