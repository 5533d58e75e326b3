Comparator: offset from the SR latch load
==========================================

The comparator is a StrongARM latch with an NMOS input pair, followed by an SR latch that holds the
decision while ``comp_clk`` is low. Each input reaches the latch through its own RC low-pass
(5 kohm res_high_po, 0.5 pF MIM).

Symptom
-------

The first version drove a cross-coupled NAND latch directly from ``out_p`` and ``out_n``. With no
mismatch at all, the comparator bench gave an offset of +1.26 mV at tt, which is most of the
1.2 mV sigma target.

Cause
-----

The offset went away once the latch was isolated (below), so it came from the latch load. A NAND
input loads the StrongARM output with a capacitance that depends on the NAND output state, through
the Miller effect of its gate-drain overlap. The SR latch holds the last decision, so at the start
of each evaluation one StrongARM output saw a different load from the other. Because the imbalance
follows the previous decision, it shows up both as a systematic offset and as hysteresis in the SAR
search.

Fix
---

An inverter was placed on each StrongARM output, and the SR latch became a NOR pair driven by the
inverters. Both inverters begin every evaluation in the same state (input high, output low), so
the StrongARM sees equal loads whatever it decided last.

Near balance the losing output dips to between 0.67 V and 0.93 V before it recovers (10 uV input,
the three corners), so its inverter can pulse while the winner's is already high. The NOR latch then
ends in the winner's state well within the evaluation half, and ``comp`` is steady by the time
``comp_clk`` falls, which the bench checks over the whole precharge half.

Result
------

The comparator bench was run after the change.

=====================================  =================
run                                    offset
=====================================  =================
tt, no mismatch                        +0.001 mV
ss_cold, no mismatch                   -0.001 mV
ff_hot, no mismatch                    +0.001 mV
tt, 30 mismatch samples                0.96 mV sigma
=====================================  =================

Note that the filter's own mismatch also reaches the offset. The tail pulls both gates down by
about 0.1 V at the start of each evaluation, and unequal RC recovery turns part of that common-mode
kick into a differential error of the order of 0.1 mV. It is included in the mismatch samples.

Bench at the core's common mode
-------------------------------

The first bench held the inputs at vdd - 0.56 V from ideal sources through 300 ohm. The common
mode of the real IF differs by corner, because it is set by the load resistors and the branch
current of the core. The bench now drives the comparator from the whole mixer at DC balance (code
32, mute on, LO sources at 0 V, RF port terminated), with the 2 kohm and 1 pF IF load across, so
the tail, the DAC and the loads set the common mode at every corner and supply.

A differential current injected at the IF pins moves the input during the search. The offset is
read as v(if_p) - v(if_n) at the flip point, so the core's own offset, the loads' mismatch and the
bias mismatch are left out of it. Two operating points before the search give the pins' differential
at zero injection and the differential resistance, and one after it confirms the flip point at the
pins.

To fit the 15 s budget with the whole mixer in the deck, each trial is 40 ns at a 100 ps maximum step
and the search stopped at 10 uV. Four ff_hot samples rerun at the old 20 ps step and 55 ns moved by
0.01 mV to 0.07 mV, which is under a tenth of the sigma. To shorten CI the search stopped after
10 halvings (39 uV), and now after 7 (a 0.31 mV bin). Its rounding is uniform within 0.16 mV, 0.09 mV
rms, which adds under 0.5% to a sigma near 1 mV in quadrature.

=====================================  ================  ===============
run (30 mismatch samples)              IF common mode    offset sigma
=====================================  ================  ===============
tt                                     1.239 V           0.79 mV
ss_cold                                0.989 V           0.76 mV
ff_hot                                 1.473 V           0.88 mV
=====================================  ================  ===============

The comparator holds its 2 mV limit at the real common mode, so it was not resized.

With the extracted core in the deck the kit draws other mismatch values for the comparator,
because its devices come later in the netlist. The sign-off run of 2026-12-25 (``make signoff`` at
commit 109ef18) gave a sigma of 1.01 mV at tt, 0.96 mV at ss_cold and 1.09 mV at ff_hot.
