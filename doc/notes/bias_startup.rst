Slow gate bias at power-up
==========================

The RF gates are biased from ``vb_rf`` through resistors, and each gate
also carries the DC block of the input match to the port.

Symptom
-------

In the first ``startup`` run, ``vb_rf`` reached only 0.66 V of its 1.17 V
by 390 ns, so the tail current was far from its final value when the SAR
started. The search then trimmed a circuit that was still moving, and the
gain after ``done`` read 3 to 5 dB.

Cause
-----

The DC block was 20 pF and the gate resistors 19 kohm. The 40 uA replica
current that feeds ``vb_rf`` had to charge both blocks, about 1.2 us of
slewing, followed by a 380 ns time constant.

Fix
---

- DC block 6 pF, made part of the match (series coil 25.7 nH in place of
  22 nH, and 35 nH since the gain was traded back from P1dB).
- Gate resistors 5 kohm, which still stand 16 times above the gate's own
  source impedance.
- Replica current into ``vb_rf`` doubled to 80 uA, and the large
  decoupling capacitor on ``vb_rf`` reduced to 0.3 pF.
- Quad gate resistors 10 kohm.

The bias then settles within about 500 ns of the supply ramp. The
``startup`` bench first released ``rst_n`` at 615 ns, and now at 515 ns,
which the offset records of the release run at aeacc3b allow (see the
bench's comment).
