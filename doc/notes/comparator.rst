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
